# DDA input noise and the degenerated mirror

## Design
The NMOS mirror load of the DDA (Xmirror and Xmirrorout, 150 um by 10 um) has an rhigh resistor in each source (Xdegen and Xdegenout, 5 um by 90.5 um). Each reads 25.05 kohm at typical and 27 C, and drops 0.25 V at the top code's 10 uA. The degeneration lowers the noise current that the mirror pair passes on to x and mirror, so the mirror's own flicker no longer sets the input noise. The resistors are wide and long because the flicker of rhigh falls with its area.

| Figure (typical, schematic) | Without degeneration | With 25 kohm |
|---|---|---|
| noise_uvrms (code 15, 20 Hz to 4 kHz) | 5.0773 uVrms | 3.9888 uVrms |
| noise_own_band_uvrms_code0 (20 Hz to 329 Hz) | 4.2132 uVrms | 3.6418 uVrms |
| noise_spread_db | 1.53 dB | 0.68 dB |
| dynamic_range_db | 83.95 dB | 86.05 dB |

At code 15 the input quad is now the largest part of the input noise, and at code 0 the RS string is.

On the drawn and extracted DDA, the clean-clone CI run of commit 7b77848 reads noise_top at 3.99, 3.88 and 4.20 uVrms at typical, slow_cold and fast_hot, noise_flatness at 0.67, 1.17 and 0.37 dB, and the figure of merit at 160.6 dB at typical (141 uW). The loop's phase margin is 79.0, 78.9 and 80.5 deg, against 87.1, 89.6 and 84.3 deg before the change.

## Split by device
The split is made by the noise_split testbench and measure/noise_split.py (make noise_split, which writes doc/noise_split.md for the current circuit). The testbench runs the circuit of the noise testbench at codes 0 and 15 and keeps the spectrum of every noise generator (the summary argument of ngspice's noise command). Each generator's output spectrum is referred to the input through onoise over inoise at every frequency and integrated by the noise testbench's own rule. Code 15 is integrated from 20 Hz to 4 kHz, and code 0 from 20 Hz to its own -3 dB frequency (329.3 Hz in both circuits).

Flicker is taken from the devices' own noise terms, which ngspice names for each generator of the kit's PSP and r3_cmc models (flicker, body 1/f noise) and of its built-in resistor (1overf). No model card with zeroed flicker coefficients is needed. Every other generator is counted as white. The integrated totals of ngspice's second noise plot are not used, because for the OSDI devices they do not agree with the devices' own spectra. The RS and RF groups hold their strings' switches. The rest holds every other device of the core (bias, tails, output load, second stage, current DAC, level shifters, switch supply).

Shares of the input noise power at code 15, 20 Hz to 4 kHz:

| Group | Before, white (%) | Before, flicker (%) | After, white (%) | After, flicker (%) | Before (uV2) | After (uV2) |
|---|---|---|---|---|---|---|
| Input quad | 12.26 | 19.38 | 19.87 | 31.41 | 8.157 | 8.158 |
| Mirror devices | 9.16 | 35.45 | 0.57 | 2.31 | 11.500 | 0.458 |
| Degeneration resistors | | | 3.81 | 3.57 | | 1.174 |
| RS string and switches | 20.86 | 0.00 | 33.80 | 0.00 | 5.378 | 5.378 |
| RF string and switches | 2.32 | 0.00 | 3.76 | 0.00 | 0.598 | 0.598 |
| 2.2 kohm source | 0.56 | 0.00 | 0.91 | 0.00 | 0.145 | 0.145 |
| Rest of the circuit | 0.00 | 0.00 | 0.00 | 0.00 | 0.000 | 0.001 |
| All | 45.17 | 54.83 | 62.72 | 37.28 | 25.779 | 15.911 |

Shares of the input noise power at code 0, 20 Hz to 329 Hz:

| Group | Before, white (%) | Before, flicker (%) | After, white (%) | After, flicker (%) | Before (uV2) | After (uV2) |
|---|---|---|---|---|---|---|
| Input quad | 9.50 | 13.39 | 12.71 | 17.92 | 4.062 | 4.062 |
| Mirror devices | 8.62 | 37.34 | 4.19 | 18.24 | 8.159 | 2.974 |
| Degeneration resistors | | | 5.02 | 0.23 | | 0.696 |
| RS string and switches | 27.98 | 0.00 | 37.45 | 0.00 | 4.967 | 4.967 |
| RF string and switches | 3.11 | 0.00 | 4.16 | 0.00 | 0.552 | 0.552 |
| 2.2 kohm source | 0.06 | 0.00 | 0.09 | 0.00 | 0.011 | 0.011 |
| Rest of the circuit | 0.00 | 0.00 | 0.00 | 0.00 | 0.000 | 0.000 |
| All | 49.27 | 50.73 | 63.61 | 36.39 | 17.751 | 13.263 |

The split without degeneration gives the figures of the design review's section "Review of the DDA's noise" (mirror 44.6% with 35.5 points of flicker, quad 31.6%, RS 20.9%, RF 2.3%, source 0.6%). The degeneration takes 11.0 uV2 from the mirror at code 15 and adds 1.2 uV2 of its own, of which 0.57 uV2 is the resistors' flicker. At code 0 the mirror keeps 2.97 uV2, most of it flicker, because the degeneration is weaker at the bottom code's lower current. Every other group moves by less than 0.01%.

Closure: in each of the four runs the groups add up to the split's own total to within 1e-9 ppm of power, and the split's total equals the noise testbench's figure of the same code and band to the six digits that the noise testbench prints (5.0773 and 4.2132 uVrms before, 3.9888 and 3.6418 uVrms after). The split fails when a generator has a name it does not know as white or flicker, when a device's generators do not add up to that device's total, or when the groups miss the total by more than 1 ppm.

## Options tried and not taken
Each option is a change of circuits/dda.sp alone in a copy of the tree, run through the noise testbench at typical. The phase margin is the stability testbench's phase_margin_deg at slow_cold, the slowest corner for the loop (worst of the 16 codes with the test-pin load, with the worst on out beside it).

| Option | Change of circuits/dda.sp | noise_uvrms | Code 0, own band | noise_spread_db | Phase margin, slow_cold |
|---|---|---|---|---|---|
| No degeneration | mirror sources on vss | 5.0773 uVrms | 4.2132 uVrms | 1.53 dB | |
| Mirror twice as long | l=20u on the mirror pair, no degeneration | 4.3590 uVrms | 3.6798 uVrms | 1.36 dB | |
| About half the resistance | w=5u l=45.25u (12.54 kohm) | 4.1439 uVrms | 3.8412 uVrms | 0.54 dB | |
| 25 kohm (taken) | w=5u l=90.5u (25.05 kohm) | 3.9888 uVrms | 3.6418 uVrms | 0.68 dB | 80.3 deg (89.2 deg on out) |
| About 1.5 times the resistance | w=5u l=135.75u (37.56 kohm) | 3.9260 uVrms | 3.5206 uVrms | 0.83 dB | 78.4 deg (86.9 deg on out) |
| Narrow resistor | w=0.5u l=7.64u (25.05 kohm) | 8.7239 uVrms | 4.0672 uVrms | 6.57 dB | |

The longer mirror leaves 4.72 uV2 of mirror noise at code 15, against 0.46 uV2 with the degeneration. Half the resistance leaves 1.25 uV2 in the mirror and adds 1.64 uV2 in the resistors. One and a half times the resistance gains only 1.6% of noise voltage at code 15, costs 1.9 deg of margin at slow_cold, and drops a further 0.125 V at the top code. The narrow resistor of the same value shows the resistor's own flicker: the pair gives 61.4 uV2 at code 15 (80% of the input noise power, nearly all of it flicker), so the degeneration must keep its area.

## Runs
Every figure comes from the schematic netlists at the typical corner (the stability figures at slow_cold), with every operating point a DC solution. The split runs the schematic because the extraction renumbers the devices by which the groups are named. These runs were made before the DDA was redrawn, which changed the finger counts of the bias block, the load and the mirror at the same widths and lengths. doc/noise_split.md holds the split of the drawn design's schematic (commit 9280d84), which differs from the tables above by at most 0.01 points.

- Split after the change: `make noise_split` at commit 10f9765, which runs `signoff sim signoff/astmic.toml noise --corner typical --schematic`, then `signoff sim benches/noise_split.toml noise_split --corner typical --schematic`, then `python3 -m measure.noise_split` on the run folder with `--noise-run` and `--document`.
- Split before the change: the same two signoff commands in a copy of the tree at commit 10f9765 with circuits/dda.sp from commit 01360f2.
- Options: `signoff sim signoff/astmic.toml noise --corner typical --schematic` (and the noise_split testbench for the groups quoted above) in a copy of the tree at commit 10f9765 for each change in the table. Its resistance is the kit's rhigh at typical and 27 C, read from the operating point of a deck with that one resistor.
- Phase margin: `signoff sim signoff/astmic.toml stability --corner slow_cold --schematic` at commit 10f9765 for 25 kohm, and in the copy with 37.5 kohm.
