# Model THD against input level

The fitted Verilog-A model of each corner is driven through the 2.2 kohm source with 5 pF on out and 10 pF on the test pin. Code 15 takes a 1 kHz tone and code 0 a 100 Hz tone, inside the bandwidth of code 0 at every corner. THD is taken over the last whole periods of the run. The model's only nonlinearity is the smooth clip at the output swing, so these figures show where clipping starts and not the input quad's distortion, which the thd testbench gives. Figures under 0.0001% are the simulator's floor.

## Results

| Corner | Code | Tone (Hz) | 20 mVrms | 40 mVrms | 80 mVrms | 100 mVrms | 115 mVrms | 130 mVrms | 160 mVrms |
|---|---|---|---|---|---|---|---|---|---|
| typical | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 5.02% | 21.6% |
| typical | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 4% | 20% |
| slow_cold | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.301% | 8.75% | 22.7% |
| slow_cold | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.000396% | 6.61% | 20.3% |
| fast_hot | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.421% | 18.1% |
| fast_hot | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.227% | 17.4% |

## Run

Made on 2026-12-24 from commit 54bf63b by `make thd_record`, with the model fitted at commit 54bf63b at every corner.
