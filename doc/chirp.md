# Model through a code-stepped chirp

The fitted Verilog-A model of each corner is driven with a log chirp from 100 Hz to 4 kHz over 8.4 s at 80 mVrms through the 2.2 kohm source. The code pins follow the tone by a PWL, so that the code is the lowest whose bandwidth f(k) at that corner is at least m times the tone's instantaneous frequency, and 15 where no code's is. The bandwidth f(k) is the model's own -3 dB frequency against its gain at 20 Hz.

The current fraction is the mean vdd current over the run, the reference current included, over that at the top code. The gain loss is 20 dB less the tone's gain, fitted on the chirp's phase in windows of 20 ms after the first 50 ms. Once the tone passes f(15)/m, the code stays at 15 and the loss grows to the end of the chirp, which is where the worst loss falls wherever f(15)/m is under 4 kHz.

## Results

| Corner | m | f(15) (Hz) | Current fraction | Mean gain loss (dB) | Worst gain loss (dB) | Tone at the worst (Hz) |
|---|---|---|---|---|---|---|
| typical | 1 | 3831 | 0.310 | 2.28 | 3.35 | 3965 |
| typical | 2 | 3831 | 0.482 | 1.06 | 3.35 | 3965 |
| slow_cold | 1 | 2547 | 0.411 | 2.69 | 5.48 | 3965 |
| slow_cold | 2 | 2547 | 0.583 | 1.46 | 5.48 | 3965 |
| fast_hot | 1 | 6261 | 0.203 | 1.95 | 3.15 | 3828 |
| fast_hot | 2 | 6261 | 0.359 | 0.79 | 1.66 | 3965 |

![Tone, code and vdd current against time at the typical corner](chirp.png)

## Run

Made on 2026-12-24 from commit 54bf63b by `make chirp`, with the model fitted at commit 54bf63b at every corner.
