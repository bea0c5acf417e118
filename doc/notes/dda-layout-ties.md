# DDA layout failing the kit's latch-up and grid rules

## Failure
The first drawn DDA (layout/dda.py, 2026-12-23) matched its schematic in LVS at the first run, but `signoff run signoff/dda.toml --only drc` reported three rules:

| Rule | Count | Meaning |
|---|---|---|
| NW.e1 | 4 | NWell enclosure of an n-well tie inside ThickGateOx under 0.62 um |
| LU.a | 64 | P+ Activ in NWell more than 20 um from an n-well tie |
| LU.b | 7 | N+ Activ in the substrate more than 20 um from a substrate tie |

After the first fix, LU.d (8) and LU.d1 (11) followed, a tie Activ reaching more than 6 um past its last contact. After the second fix, the contacts of the ties were off the 5 nm drawing grid (384 contacts, 768 Metal1 and 384 Via1 shapes) and one pair of contacts merged into a contact bar (CntB.a1).

## Cause
Each row was tied only at its two ends by one ntap1 or ptap1 cell, and the rows are 270 to 410 um long, so the middle of every row was far from a tie. The well edge at the right-hand tie was 0.5 um from its Activ. The contacts spread along the new tie strips were placed at fractions of the row length, which fall off the grid, and a contact moved aside from a gate stub landed on its neighbour.

## Fix
Every row now carries a tie strip along its gate side, 1.3 um from the tallest device (0.5 um of Activ, with pSD in the NMOS rows), contacted between every two devices and at least every 8 um under the long tails and the load. Each contact has its own Metal1 riser to a tie bus on Metal2, which the Metal3 straps join to the source buses. The contact positions are snapped to 10 nm and any contact within 1 um of another is dropped. The same DRC run then gave no errors, and LVS still matched.

## A short through a tie riser
When the NMOS mirror was redrawn finger by finger, `signoff run signoff/dda.toml --only lvs` failed with mirror shorted to vss (5 NMOS in the layout against 6 in the schematic, 15 nets against 16). A tie contact that fell within 0.8 um of a gate stub was moved 1 um to the right, which put it onto the stub when it had been on the stub's left. A contact near a stub is now moved to 1 um from the stub on its own side, and LVS matched again.

## Ties in the current drawing
The rows are now packed between the guard rings, so no NMOS row has a tie strip of its own. The mirror's far edge lies 1.3 um from the second ring's top side, and the stage's gate bar 18 um above its bottom side (LU.b allows 20 um). Each n-well has one contacted tie strip along the gate side of its rows, with a contact every 0.36 um. The rings reach the vss pin on their own, apart from the devices' vss (design note on the drawn DDA).
