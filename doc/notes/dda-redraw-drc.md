# Redrawn DDA: latch-up distance of the stage and the vss pin's vias

## Failure
The first DRC of the DDA redrawn with its degeneration resistors (`signoff run -j 2 signoff/dda.toml --only drc,lvs`, layout/dda.py before commit f7bc31e) reported two rules, while LVS already matched:

| Rule | Count | Where |
|---|---|---|
| LU.b | 1 | N+ Activ of Xnulltop at (76.1, -77.5) more than 20 um from a substrate tie |
| V1.b | 1 | the two Via1 of the vss pin at (151.78, -101.9), 0.21 um apart against 0.22 um |

## Cause
The stage sat 3 um under the resistor frame, with its gate bar 24 um above the second ring's bottom side. The resistors carry no substrate tie, and a tie near the stage would have to join either the ring or the device vss, which meet only at the pin. The pin's two vias were drawn 0.4 um apart, centre to centre.

## Fix
The stage's gate bar is placed 18 um above the ring's bottom side, and zgate reaches Xnulltop on a Metal2 line under the resistor frame, dropping to the stage beside Xnulltop's drain. The pin's vias are 0.5 um apart. DRC then gave no errors and LVS still matched.
