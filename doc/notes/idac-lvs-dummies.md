# Current DAC LVS: dummy rows on the shared gate

## Failure
The first LVS of the drawn current DAC (`signoff extract signoff/idac.toml idac`, 2026-12-23) reported "sg13_hv_nmos: 33 in the layout, 32 in the schematic (parallel ones as one)", with one more gate on iref and one more body and two more source/drain terminals on vss in the layout.

## Cause
The five dummy rows of the unit array (two at each end and the centre row) have drain and source on vss, but their gates are part of the poly sheet that forms every unit's gate, so they sit on iref. LVS drops a dummy only when it is shorted, and these five are not.

## Fix
The schematic holds the dummy rows as one device, Xdummy (vss iref vss vss), with one 0.3 x 40 um finger for each dummy row. That is 13 fingers, since the column also has a dummy row on each side of its four tie-row breaks (note on the current DAC's substrate ties). They are real gate capacitance on iref, so the schematic is the more faithful for it, and their current is zero. LVS then matched, and idac_ratio on the extracted netlist read 1.117% at typical.
