# Supply rejection set by the feedback switches

## Failure
The psrr testbench reads the input-referred supply rejection at 1 kHz under the 60 dB of the stretch row psrr_1khz at every corner. The worst code is code 0 at every corner, and the rejection falls by 10 to 20 dB from 100 Hz to 1 kHz.

| Corner | 100 Hz, code 0 | 1 kHz, code 0 | 100 Hz, code 15 | 1 kHz, code 15 |
|---|---|---|---|---|
| typical | 70.1 dB | 50.5 dB | 73.9 dB | 53.9 dB |
| slow_cold | 66.9 dB | 47.7 dB | 71.1 dB | 51.1 dB |
| fast_hot | 64.2 dB | 53.8 dB | 77.4 dB | 57.5 dB |

Run: `signoff sim signoff/astmic.toml psrr --corner CORNER`, one corner at a time, at commit 135897c. Every operating point was a DC solution. vcm and IREF are ideal in the testbench, so the figures hold only the core's own coupling and not that of the references.

## Cause
The DDA is not the path. Copies of that commit's typical run deck were run outside the project with the ripple on one block's vdd pin at a time and the other blocks on the clean supply:

| Ripple on | 1 kHz, code 0 | 1 kHz, code 15 |
|---|---|---|
| every block | 50.5 dB | 53.9 dB |
| DDA alone | 90.1 dB | 111.2 dB |
| feedback network alone (its PMOS switch wells) | 55.1 dB | 61.0 dB |
| level-shifter bank alone (the switch gates at vdd) | 58.3 dB | 58.9 dB |
| test mux alone | 174 dB | 202 dB |

The ripple reaches the RF and RS strings capacitively, through the junctions of the switch PMOS to their n-wells on vdd and through the gates of the switches, which the level shifters drive to vdd. A charge injected into the strings appears at fb as an input, so it rises with frequency and with the string impedance, which is why code 0 (RF of 10.8 Mohm) is the worst.

## Fix
The feedback switches' PMOS wells and their gate drivers now sit on vsw, a copy of vdd filtered inside the block (circuits/vsw.sp). vsw is an rhigh string of 18.7 Mohm from vdd and 136 pF of HV NMOS gates and MIM to vss at typical, sized at fast_hot, where rhigh falls to 0.655 of typical and the filter still gives 12.2 Mohm and RC 1.65 ms (20 dB at 1 kHz). Each level shifter keeps its t and tb outputs on vdd for the current DAC and the test mux, and gains a second pair s and sb from two inverters on vsw for the feedback network alone, so a code step draws only the feedback switches' gate charge from vsw. Both paths carry only leakage between code changes, so vsw sits within a fraction of a millivolt of vdd at 27 C and within 23 mV at fast_hot.

| Corner | 1 kHz, code 0 | 1 kHz, code 15 | 100 Hz, code 0 | 100 Hz, code 15 | vsw below vdd |
|---|---|---|---|---|---|
| typical | 74.7 dB | 78.2 dB | 75.7 dB | 79.6 dB | 0.17 mV |
| slow_cold | 74.9 dB | 78.3 dB | 74.8 dB | 79.0 dB | 0.03 mV |
| fast_hot | 73.9 dB | 77.5 dB | 67.8 dB | 80.5 dB | 22.8 mV |

Run: `signoff sim signoff/astmic.toml psrr --corner CORNER`, one corner at a time, at commit b06e901, with every block a schematic. Every operating point was a DC solution. The rejection at 1 kHz rose by 24 dB at typical and 27 dB at slow_cold, and code 0 is still the worst at each corner. At fast_hot code 0 reads less at 100 Hz than at 1 kHz, because the filter's pole (98 Hz there) passes the ripple at 100 Hz.

In the clean-clone CI run of commit 3757216, with the switch supply and the current DAC extracted from their layouts, psrr_1khz read 74.9 dB, 75.2 dB and 74.0 dB at typical, slow_cold and fast_hot, and vsw sat 0.12 mV, 0 mV and 22.7 mV under vdd. The datasheet gives 100 Hz, 217 Hz and 1 kHz at each corner from that run.

With the wells alone put back on vdd (the planted supply fault), the same testbench read 55.0 dB at 1 kHz at typical (patch applied to a copy of the working tree at commit b06e901, whose psrr readout also printed 217 Hz), so either path alone holds the rejection near 55 dB.

The row psrr_1khz now gates at 60 dB at every corner, and vsw_drop holds vsw within 150 mV of vdd at the operating point, which also catches a false DC solution with vsw near vss.
