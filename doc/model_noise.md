# Model input noise of every code

The fitted Verilog-A model of each corner runs .noise with the 2.2 kohm source at every code. The table gives the input-referred density, the source included, and the noise integrated from 20 Hz to 4 kHz and from 20 Hz to the code's own bandwidth f(k), the model's -3 dB frequency. Above f(k) the model keeps its fitted white density at the input, while the feedback network's noise falls there in the transistors, so the 20 Hz to 4 kHz figures of the low codes read high. The own-band figures are the ones to compare with the noise testbench.

## Results

| Corner | Code | 100 Hz (nV/rtHz) | 1000 Hz (nV/rtHz) | 4000 Hz (nV/rtHz) | 20 Hz to 4 kHz (uVrms) | Own band (uVrms) | f(k) (Hz) |
|---|---|---|---|---|---|---|---|
| typical | 0 | 211.1 | 166.3 | 162.0 | 10.61 | 3.64 | 329 |
| typical | 1 | 198.3 | 153.0 | 148.6 | 9.77 | 3.63 | 388 |
| typical | 2 | 187.5 | 141.7 | 137.2 | 9.06 | 3.65 | 457 |
| typical | 3 | 177.0 | 130.7 | 126.0 | 8.37 | 3.64 | 539 |
| typical | 4 | 167.5 | 120.6 | 115.8 | 7.74 | 3.64 | 635 |
| typical | 5 | 159.0 | 111.3 | 106.3 | 7.15 | 3.63 | 749 |
| typical | 6 | 152.2 | 103.5 | 98.3 | 6.66 | 3.64 | 883 |
| typical | 7 | 145.8 | 95.9 | 90.5 | 6.19 | 3.65 | 1040 |
| typical | 8 | 140.5 | 89.3 | 83.7 | 5.79 | 3.66 | 1226 |
| typical | 9 | 135.9 | 83.2 | 77.2 | 5.41 | 3.68 | 1444 |
| typical | 10 | 132.2 | 77.7 | 71.4 | 5.07 | 3.70 | 1701 |
| typical | 11 | 129.2 | 73.1 | 66.3 | 4.79 | 3.73 | 2002 |
| typical | 12 | 126.9 | 68.8 | 61.5 | 4.53 | 3.76 | 2357 |
| typical | 13 | 125.2 | 65.1 | 57.3 | 4.31 | 3.80 | 2772 |
| typical | 14 | 124.1 | 61.8 | 53.5 | 4.11 | 3.84 | 3260 |
| typical | 15 | 123.5 | 59.0 | 50.0 | 3.95 | 3.89 | 3831 |
| slow_cold | 0 | 199.5 | 164.1 | 160.7 | 10.44 | 2.92 | 219 |
| slow_cold | 1 | 187.1 | 151.1 | 147.7 | 9.63 | 2.93 | 258 |
| slow_cold | 2 | 176.4 | 139.5 | 135.9 | 8.90 | 2.95 | 303 |
| slow_cold | 3 | 166.5 | 128.7 | 125.1 | 8.22 | 2.96 | 357 |
| slow_cold | 4 | 157.5 | 118.6 | 114.7 | 7.59 | 2.97 | 421 |
| slow_cold | 5 | 149.7 | 109.6 | 105.6 | 7.02 | 2.98 | 497 |
| slow_cold | 6 | 143.2 | 101.6 | 97.3 | 6.52 | 3.00 | 585 |
| slow_cold | 7 | 137.3 | 94.0 | 89.5 | 6.05 | 3.02 | 690 |
| slow_cold | 8 | 132.4 | 87.5 | 82.7 | 5.65 | 3.05 | 813 |
| slow_cold | 9 | 128.3 | 81.4 | 76.3 | 5.28 | 3.07 | 958 |
| slow_cold | 10 | 124.9 | 76.2 | 70.6 | 4.95 | 3.10 | 1129 |
| slow_cold | 11 | 122.2 | 71.3 | 65.3 | 4.66 | 3.13 | 1330 |
| slow_cold | 12 | 120.1 | 67.2 | 60.7 | 4.41 | 3.17 | 1566 |
| slow_cold | 13 | 118.6 | 63.4 | 56.4 | 4.18 | 3.21 | 1842 |
| slow_cold | 14 | 117.6 | 60.0 | 52.4 | 3.98 | 3.26 | 2167 |
| slow_cold | 15 | 117.1 | 57.3 | 49.1 | 3.82 | 3.31 | 2547 |
| fast_hot | 0 | 229.5 | 171.9 | 166.2 | 11.00 | 4.75 | 543 |
| fast_hot | 1 | 216.6 | 158.5 | 152.7 | 10.16 | 4.74 | 640 |
| fast_hot | 2 | 205.8 | 147.2 | 141.2 | 9.45 | 4.75 | 754 |
| fast_hot | 3 | 195.1 | 136.2 | 130.1 | 8.76 | 4.74 | 889 |
| fast_hot | 4 | 184.9 | 125.7 | 119.4 | 8.10 | 4.72 | 1048 |
| fast_hot | 5 | 175.7 | 116.3 | 109.9 | 7.51 | 4.70 | 1236 |
| fast_hot | 6 | 168.3 | 108.2 | 101.6 | 7.00 | 4.70 | 1455 |
| fast_hot | 7 | 161.1 | 100.6 | 93.8 | 6.53 | 4.69 | 1714 |
| fast_hot | 8 | 155.0 | 93.7 | 86.7 | 6.10 | 4.69 | 2017 |
| fast_hot | 9 | 149.6 | 87.4 | 80.1 | 5.71 | 4.69 | 2375 |
| fast_hot | 10 | 145.0 | 81.9 | 74.2 | 5.37 | 4.70 | 2795 |
| fast_hot | 11 | 141.3 | 76.9 | 68.9 | 5.06 | 4.71 | 3287 |
| fast_hot | 12 | 138.2 | 72.6 | 64.1 | 4.79 | 4.74 | 3865 |
| fast_hot | 13 | 136.0 | 68.6 | 59.6 | 4.55 | 4.76 | 4542 |
| fast_hot | 14 | 134.5 | 65.1 | 55.5 | 4.35 | 4.79 | 5334 |
| fast_hot | 15 | 133.7 | 62.1 | 51.8 | 4.17 | 4.83 | 6261 |

## Run

Made on 2026-12-24 from commit 54bf63b by `make noise_record`, with the model fitted at commit 54bf63b at every corner.
