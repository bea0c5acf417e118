include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["dda", "idac", "rdac"]

[[cell]]
name = "dda"
layout = "build/layout/dda.gds"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "system"
deck = "benches/system.sp"

[[bench]]
name = "gain_mismatch"
deck = "benches/gain_mismatch.sp"

[[spec]]
name = "gain_mismatch"
figure = "gain_mismatch.gain_worst_db"
min = 19.7
max = 20.3
unit = "dB"
samples = 3
about = "Closed-loop gain at 20 Hz, every mismatch sample"
