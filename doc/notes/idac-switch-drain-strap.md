# Current DAC switch drain strap too close to a base row

## Failure
After the unit rows of segments 0, 1 and 3 were moved outwards, `signoff run -j 2 signoff/idac.toml` failed DRC with one M1.b (Metal1 space 0.18 um) and one V1.b (Via1 space 0.22 um) error at (53.5, 98.865), on the ibias bus beside the switch of segment 10.

## Cause
Each switch's drain reached the ibias bus on Metal1 with its own Via1 on the bus, at a height set by the switch rows and not by the unit grid of 0.64 um. The rows are dealt anew whenever a triple changes, and here a base unit, whose Metal1 also runs to the ibias bus, took the row 0.01 um below that strap.

## Fix
The drain strap now runs on Metal2 from the ibias bus to a Via1 on the switch's drain, so it meets no unit row's Metal1 or Via1 wherever the base rows fall. DRC then passed, LVS matched, and idac_ratio read 1.117%, 1.169% and 1.302% at typical, slow_cold and fast_hot (1.117%, 1.169% and 1.301% before).

Since the ibias bus moved next to the array (the current DAC layout note, Bus channel), the drain strap crosses the drain buses on Metal4 below the switch and reaches both ends through via stacks, which keep the same clearance from the unit rows.
