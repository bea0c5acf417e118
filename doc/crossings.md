# Crossings of the operating ranges

The three sign-off corners pair slow devices with the cold end and the low supply, and fast devices with the hot end and the high supply. The crossings below take the other pairings that the specification's ranges allow, and set each MOS corner against the opposite extreme of the rhigh and MIM corners. Each block's shortest testbench runs at each of them through crossings/crossings.toml, a configuration of its own that includes no locked file and holds the specification's limits as its own rows. `make crossings` repeats the run. It is not part of CI.

| Crossing | MOS | vdd | vdl | Temperature | rhigh, MIM |
|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 3.6 V | 1.08 V | -20 C | wcs |
| ss_hot_low_supply | ss | 3.0 V | 1.08 V | 85 C | wcs |
| ff_hot_low_supply | ff | 3.0 V | 1.32 V | 85 C | bcs |
| ff_cold_high_supply | ff | 3.6 V | 1.32 V | -20 C | bcs |
| ss_cold_fast_passives | ss | 3.0 V | 1.08 V | -20 C | bcs |
| ff_hot_slow_passives | ff | 3.6 V | 1.32 V | 85 C | wcs |

## Results

The latest run took the compact DDA layout and the current DAC with the off-NMOS antenna protection on its switch gates, both extracted, with the other blocks from their schematics. `make crossings JOBS=6` (`signoff sim -j 6 crossings/crossings.toml gain thd stability lshift dac` at the six crossings) ran at commit a839ad2 on 2026-12-23 in 9 min 23 s. Its stability runs at ss_cold_high_supply, ff_hot_low_supply and ff_hot_slow_passives were killed out of memory (the stability memory note), and were run again at commit e200717, which changes only what the stability testbench saves, with `signoff sim -j 3 crossings/crossings.toml stability` at those three crossings.

| Crossing | Gain at 20 Hz, lowest and highest of 16 codes (dB) | Loop balance (mV) | THD, 80 mVrms 1 kHz code 15 (%) | Phase margin, worst (deg) | Bias readout error, worst (%) | Level shifter rise, fall (ns) |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | 19.963, 19.998 | 0.032 | 0.0039 | 89.1 | 1.208 | 8.9, 14.1 |
| ss_hot_low_supply | 19.977, 19.998 | 0.054 | 0.0128 | 88.1 | 1.143 | 11.5, 19.4 |
| ff_hot_low_supply | 19.995, 19.998 | 0.064 | 0.0084 | 84.6 | 1.160 | 7.7, 14.8 |
| ff_cold_high_supply | 19.991, 19.998 | 0.038 | 0.0025 | 83.2 | 1.248 | 5.6, 10.3 |
| ss_cold_fast_passives | 19.990, 19.998 | 0.035 | 0.0161 | 85.2 | 1.117 | 9.8, 15.9 |
| ff_hot_slow_passives | 19.984, 19.999 | 0.060 | 0.0024 | 87.0 | 1.383 | 6.6, 12.8 |
| Limit | 19.7 to 20.3 | 1 | 1 | 45 | 5 | 1000 (budget) |

Every operating point of these testbenches was a true DC solution, and the clocked dac testbench ran through at all six crossings with 5 fF from every node to ground.

### Earlier runs

The runs below took the first DDA layout and the current DAC without antenna protection. The DDA and the current DAC are simulated extracted from their layouts, and the other blocks from their schematics. The figures are from `signoff sim -j 3 crossings/astmic.toml gain thd stability lshift` at the six crossings on 2026-12-23, at commit 5aa61c9 (the configuration was renamed crossings/crossings.toml afterwards, with no other change), 11 min 44 s on three cores.

| Crossing | Gain at 20 Hz, lowest and highest of 16 codes (dB) | Loop balance (mV) | THD, 80 mVrms 1 kHz code 15 (%) | Phase margin, worst (deg) | Level shifter rise, fall (ns) |
|---|---|---|---|---|---|
| ss_cold_high_supply | 19.963, 19.998 | 0.032 | 0.0039 | 87.9 | 8.9, 14.1 |
| ss_hot_low_supply | 19.977, 19.998 | 0.054 | 0.0127 | 87.3 | 11.5, 19.4 |
| ff_hot_low_supply | 19.995, 19.999 | 0.064 | 0.0084 | 83.6 | 7.7, 14.8 |
| ff_cold_high_supply | 19.991, 19.999 | 0.038 | 0.0025 | 82.0 | 5.6, 10.3 |
| ss_cold_fast_passives | 19.986, 19.998 | 0.035 | 0.0160 | 83.9 | 9.8, 15.9 |
| ff_hot_slow_passives | 19.980, 19.999 | 0.060 | 0.0024 | 86.2 | 6.6, 12.8 |
| Limit | 19.7 to 20.3 | 1 | 1 | 45 | 1000 (budget) |

Every operating point of these testbenches was a true DC solution.

The clocked dac testbench ran at the six crossings with `signoff sim -j 6 crossings/crossings.toml dac` on 2026-12-23, at commit ec00f57, in 4 min 16 s, with 1 fF from every node to ground (cshunt). It met test_bias_ratio at the three hot crossings and stopped at the three cold ones, where ngspice gave up with 'timestep too small' on a clock edge at a stack node of the sequencer's cells, as it once did at slow_cold. Two mends were tried on a copy of the testbench. A 1 Tohm shunt from every node (rshunt) on top of the 1 fF let ff_cold_high_supply through, and the other two stopped at other edges. A cshunt of 5 fF instead of 1 fF let all three through. The testbench now carries 5 fF, and it was run again at the six crossings on a clean clone of commit 28c5575 with only that option changed (`signoff sim -j 3 crossings/crossings.toml dac`, the cold and the hot crossings in two runs of 6 min 53 s and 4 min 36 s on three cores).

| Crossing | cshunt 1 fF | 1 fF and rshunt of 1 Tohm | cshunt 5 fF |
|---|---|---|---|
| ss_cold_high_supply | stopped at 800.001 us (node _52_) | stopped at 275.001 us (node _52_) | 1.208%, code 5 |
| ss_hot_low_supply | 1.143%, code 5 | not run | 1.143%, code 5 |
| ff_hot_low_supply | 1.160%, code 5 | not run | 1.160%, code 5 |
| ff_cold_high_supply | stopped at 575.001 us (node _34_) | 1.285%, code 5 | 1.248%, code 5 |
| ss_cold_fast_passives | stopped at 575.001 us (node _31_) | stopped at 75.0006 us | 1.117%, code 2 |
| ff_hot_slow_passives | 1.383%, code 1 | not run | 1.384%, code 1 |
| Limit | 5% | | 5% |

The extra capacitance carries no DC current and moved no figure at the three sign-off corners: with 5 fF the same testbench read 1.1647%, 1.1175% and 1.3699% at typical, slow_cold and fast_hot (`signoff sim -j 3 signoff/astmic.toml dac`, 5 min 26 s), against 1.1648%, 1.1179% and 1.3698% with 1 fF in the last full sign-off run.

No block failed and no row was missed at any crossing, so no crossing is kept as a row of the sign-off configuration. The current DAC alone meets its ratio at slow_cold in its own configuration as well.
