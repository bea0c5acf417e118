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
None is built yet. A fix must keep the ripple off the strings without a current in the loop, for example by feeding the switch wells and the level shifters' high side from vdd through an RC low-pass, since both draw only leakage between code changes. Any such change must keep the gain rows and the closed-switch budget of the feedback network, and it changes the switch edges, so the step excursion of the system testbench must be read again.
