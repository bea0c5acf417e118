# Current DAC: substrate ties out of reach of the units' middles

## Failure
LU.b of the kit's layout rules (section 7.2, Latch-up) bounds the space from any part of N+ Activ outside an n-well to a substrate tie at 20 um. Read on each part of an active, the drawn current DAC broke it in all 209 rows of its unit column: 209 parts, from x = 18.38 um to 37.5 um in each row. Sign-off's DRC passed the block.

## Cause
A unit is one HV NMOS of 0.3 x 40 um, and its active is 40.68 um long. The only ties were two vertical ptap1 strips, one left of the sources (right edge at x = -1.62 um) and one in the switch column (left edge at x = 57.5 um). Ties at a unit's two ends can't cover it: every point must lie within 20 um of one of them, so the two would have to be at most 40 um apart, while they lie beyond the ends of an active 40.68 um long. The kit's deck, as sign-off runs it, flags only an active that no part of reaches the ties sized by 20 um (`not_interacting`), so it reported nothing.

## Fix
Six ptap1 rows cross the whole column, each joined on Metal1 to the vss rail on the left:
- one under the bottom vss rail;
- one above the top gate strap;
- four in breaks after offsets 24 and 64 on each side of the centre row.

Each break has a dummy row on either side. The poly is one sheet a band, strapped to iref at both its ends. The breaks lie past offset 23 and short of 71, so they move no centroid, and layout/idac.py asserts every centroid in um. The schematic's Xdummy has 13 fingers, one for each dummy row. No part of a unit is now farther than 17.5 um from a tie. The cell is 163.7 x 158.5 um, and the note on the current DAC layout gives the geometry and the results.

The command testbench layout_rules (scripts/layout_rules.py, the project row layout_rule_errors) reads LU.b on each part of every drawn block's actives. On the layouts of commit 93a511e it reads these 209 errors.
