# Model THD against input level

The fitted Verilog-A model of each corner is driven through the 2.2 kohm source with 5 pF on out and 10 pF on the test pin. Code 15 takes a 1 kHz tone and code 0 a 100 Hz tone, inside the bandwidth of code 0 at every corner. THD is taken over the last whole periods of the run. The model's only nonlinearity is the smooth clip at the output swing, so these figures show where clipping starts and not the input quad's distortion, which the thd testbench gives. Figures under 0.0001% are the simulator's floor.

## Results

| Corner | Code | Tone (Hz) | 20 mVrms | 40 mVrms | 80 mVrms | 100 mVrms | 115 mVrms | 130 mVrms | 160 mVrms |
|---|---|---|---|---|---|---|---|---|---|
| typical | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 4.98% | 21.4% |
| typical | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 3.98% | 20% |
| slow_cold | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.292% | 8.71% | 22.6% |
| slow_cold | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.000387% | 6.61% | 20.2% |
| fast_hot | 15 | 1000 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.41% | 18% |
| fast_hot | 0 | 100 | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | < 0.0001% | 0.224% | 17.4% |

## Run

Made on 2026-12-23 from commit a839ad2 by `make thd_record`, with the model fitted at commit a839ad2 at every corner.
