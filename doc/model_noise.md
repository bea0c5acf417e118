# Model input noise of every code

The fitted Verilog-A model of each corner runs .noise with the 2.2 kohm source at every code. The table gives the input-referred density, the source included, and the noise integrated from 20 Hz to 4 kHz and from 20 Hz to the code's own bandwidth f(k), the model's -3 dB frequency. Above f(k) the model keeps its fitted white density at the input, while the feedback network's noise falls there in the transistors, so the 20 Hz to 4 kHz figures of the low codes read high. The own-band figures are the ones to compare with the noise testbench.

## Results

| Corner | Code | 100 Hz (nV/rtHz) | 1000 Hz (nV/rtHz) | 4000 Hz (nV/rtHz) | 20 Hz to 4 kHz (uVrms) | Own band (uVrms) | f(k) (Hz) |
|---|---|---|---|---|---|---|---|
| typical | 0 | 245.9 | 173.8 | 166.3 | 11.16 | 4.21 | 329 |
| typical | 1 | 236.0 | 161.2 | 153.4 | 10.38 | 4.26 | 388 |
| typical | 2 | 227.8 | 150.6 | 142.3 | 9.73 | 4.32 | 457 |
| typical | 3 | 219.8 | 140.3 | 131.5 | 9.09 | 4.37 | 539 |
| typical | 4 | 212.7 | 130.9 | 121.7 | 8.51 | 4.41 | 635 |
| typical | 5 | 206.2 | 122.3 | 112.5 | 7.97 | 4.45 | 749 |
| typical | 6 | 201.0 | 115.0 | 104.7 | 7.53 | 4.50 | 883 |
| typical | 7 | 196.1 | 108.0 | 97.1 | 7.10 | 4.54 | 1040 |
| typical | 8 | 191.9 | 102.0 | 90.5 | 6.73 | 4.59 | 1226 |
| typical | 9 | 188.2 | 96.3 | 84.3 | 6.39 | 4.64 | 1444 |
| typical | 10 | 185.1 | 91.3 | 78.6 | 6.08 | 4.69 | 1701 |
| typical | 11 | 182.5 | 87.0 | 73.6 | 5.82 | 4.74 | 2003 |
| typical | 12 | 180.3 | 83.0 | 69.0 | 5.59 | 4.80 | 2357 |
| typical | 13 | 178.6 | 79.7 | 64.9 | 5.39 | 4.86 | 2773 |
| typical | 14 | 177.4 | 76.6 | 61.1 | 5.21 | 4.93 | 3260 |
| typical | 15 | 176.5 | 74.0 | 57.7 | 5.05 | 5.00 | 3831 |
| slow_cold | 0 | 236.0 | 171.8 | 165.4 | 11.02 | 3.50 | 219 |
| slow_cold | 1 | 225.7 | 159.4 | 152.6 | 10.24 | 3.55 | 258 |
| slow_cold | 2 | 217.0 | 148.3 | 141.1 | 9.55 | 3.61 | 303 |
| slow_cold | 3 | 208.8 | 138.0 | 130.4 | 8.91 | 3.66 | 358 |
| slow_cold | 4 | 201.3 | 128.4 | 120.3 | 8.31 | 3.70 | 421 |
| slow_cold | 5 | 194.7 | 119.8 | 111.3 | 7.78 | 3.74 | 497 |
| slow_cold | 6 | 189.2 | 112.2 | 103.2 | 7.31 | 3.79 | 585 |
| slow_cold | 7 | 184.2 | 105.0 | 95.5 | 6.87 | 3.83 | 690 |
| slow_cold | 8 | 179.8 | 98.9 | 88.8 | 6.50 | 3.88 | 813 |
| slow_cold | 9 | 176.1 | 93.1 | 82.5 | 6.15 | 3.93 | 958 |
| slow_cold | 10 | 172.9 | 88.1 | 76.9 | 5.84 | 3.97 | 1129 |
| slow_cold | 11 | 170.2 | 83.5 | 71.7 | 5.57 | 4.02 | 1330 |
| slow_cold | 12 | 168.0 | 79.6 | 67.1 | 5.33 | 4.08 | 1566 |
| slow_cold | 13 | 166.3 | 76.0 | 62.8 | 5.12 | 4.13 | 1842 |
| slow_cold | 14 | 165.0 | 72.8 | 58.9 | 4.93 | 4.19 | 2167 |
| slow_cold | 15 | 164.0 | 70.2 | 55.6 | 4.78 | 4.26 | 2547 |
| fast_hot | 0 | 258.1 | 178.0 | 169.7 | 11.46 | 5.23 | 543 |
| fast_hot | 1 | 248.4 | 165.5 | 156.6 | 10.68 | 5.28 | 641 |
| fast_hot | 2 | 240.5 | 154.9 | 145.5 | 10.02 | 5.34 | 754 |
| fast_hot | 3 | 232.8 | 144.7 | 134.8 | 9.39 | 5.39 | 889 |
| fast_hot | 4 | 225.7 | 135.1 | 124.6 | 8.80 | 5.42 | 1048 |
| fast_hot | 5 | 219.4 | 126.6 | 115.5 | 8.27 | 5.46 | 1236 |
| fast_hot | 6 | 214.3 | 119.3 | 107.7 | 7.83 | 5.52 | 1455 |
| fast_hot | 7 | 209.5 | 112.5 | 100.2 | 7.41 | 5.57 | 1714 |
| fast_hot | 8 | 205.4 | 106.4 | 93.5 | 7.04 | 5.62 | 2017 |
| fast_hot | 9 | 201.8 | 100.8 | 87.2 | 6.70 | 5.67 | 2375 |
| fast_hot | 10 | 198.7 | 95.9 | 81.7 | 6.41 | 5.73 | 2795 |
| fast_hot | 11 | 196.1 | 91.5 | 76.6 | 6.14 | 5.79 | 3287 |
| fast_hot | 12 | 194.0 | 87.7 | 72.1 | 5.92 | 5.86 | 3865 |
| fast_hot | 13 | 192.4 | 84.2 | 67.8 | 5.71 | 5.92 | 4542 |
| fast_hot | 14 | 191.3 | 81.1 | 63.9 | 5.53 | 5.99 | 5335 |
| fast_hot | 15 | 190.6 | 78.5 | 60.4 | 5.38 | 6.07 | 6261 |

## Run

Made on 2026-12-23 from commit a839ad2 by `make noise_record`, with the model fitted at commit a839ad2 at every corner.
