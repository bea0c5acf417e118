kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "gain_20hz_min"
figure = "gain.gain_min_db"
min = 19.7
unit = "dB"
about = "Closed-loop gain at 20 Hz, lowest of the 16 codes"

[[spec]]
name = "noise_top"
figure = "noise.noise_uvrms"
max = 10
unit = "uVrms"
about = "Input-referred noise from 20 Hz to 4 kHz at the top code"

[[spec]]
name = "power_top"
figure = "system.power_uw"
max = 300
unit = "uW"
corners = ["typical"]
reason = "the typical corner alone"
about = "Supply power at the top code"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.2
unit = "dB"
about = "Model against transistors, top-code gain at 1 kHz"

[[spec]]
name = "dynamic_range"
figure = "noise.dynamic_range_db"
min = 81
unit = "dB"
stretch = true
about = "80 mVrms over the top-code integrated noise"
