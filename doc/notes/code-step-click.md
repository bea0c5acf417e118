# Click of a code step from 15 to 0

## Failure
With the tone stopped, the system testbench reads the click of each code step as out through a 20 kHz second-order low-pass, its peak distance from the settled level within 0.5 ms of the step. A step from 15 to 0 reads 13.7 mV at typical, over the 10 mV of the code-step budget. The other two steps stay well inside it.

| Step | Click | Raw peak | vsw droop |
|---|---|---|---|
| 0 to 15 | 3.05 mV | 132 mV | 81 mV |
| 15 to 0 | 13.7 mV | 184 mV | 58 mV |
| 14 to 15 | 0.25 mV | 7.7 mV | 5.5 mV |

Run: `signoff sim signoff/astmic.toml system --corner typical` at commit f6b93a8, every block a schematic.

In the clean-clone CI run of commit 3757216 the step from 15 to 0 read 13.7 mV at typical, 7.3 mV at slow_cold and 20.0 mV at fast_hot, and the step from 0 to 15 3.0 mV, 1.4 mV and 6.2 mV. The datasheet gives every figure of that run.

## Cause
Out falls by about 17 mV within 5 us of the step and returns to its level with a time constant near 0.5 ms, which is RF(0) CF at code 0 (478 us). That is the shape of a charge left on fb by the opening switches, which the loop can only remove through RF at the code that the step lands on. When the 15 switched segments open, each PMOS switch, twice as wide as its NMOS partner, releases about twice the NMOS channel charge, so the net charge on the strings is positive. A 17 mV step on out across the 44 pF of CF needs about 0.75 pC. The 150 switch pairs of RF and RS hold about 11 fC of NMOS and 19 fC of PMOS channel charge each at vcm, so their imbalance is about 1.2 pC, of which about half goes to the fb side of the switches, the same size. This estimate is arithmetic on the device sizes, not a separate run. The same charge on a step from 0 to 15 is removed in the top code's 40 us, so its click is small, and it was never read before, because the earlier system testbench judged the steps only with the tone present.

## Fix
None is built yet. The click has a budget and no row, so the figure stands in the datasheet at each corner. A fix must balance the switches' channel charge (for example half-size dummy devices driven by the complementary gate on each side of a PMOS switch) or keep the switches closed for longer than the strings need on a falling step, and any such change must keep the closed-switch budget of the feedback network and the gain rows.
