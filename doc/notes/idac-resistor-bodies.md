# Current DAC resistor bodies in the extraction

The extracted current DAC holds 15 nets that reach no device terminal, one on each gate resistor (net_61_95_0_43 to net_61_95_131_03). Each has 70.6 to 71.3 fF to vss and at most 1.23 fF to a gate node, and sign-off ties each to ground through 1e15 ohm. They are Magic's reading of the rhigh body, not a shape of the drawing, so the layout is left as it is.

## Cause

The kit's rhigh PCell draws GatPoly only at the two heads. The 0.5 um body meander, 495.3 um2, is drawn on PolyRes (128/0) and HeatRes (52/0), under EXTBlock (111/0), SalBlock (28/0), pSD (14/0) and nSD (7/0). The kit's KLayout LVS deck takes the same PolyRes region as the resistor body, so no layer can be removed.

Magic's input rules in the kit's technology read PolyRes with EXTBlock, SalBlock, pSD and nSD as xres, the rhigh device layer, and ignore HeatRes. The extraction rules declare rhigh as an rsubcircuit on xres with its terminals on the poly heads. Magic gives the xres region a node of its own, and ext2spice, run with cthresh 0, writes that node's capacitance although no terminal is on it. Sign-off then names the node from its position and ties it down. The evidence:

| Item | Value |
|---|---|
| Node in the extraction's flat.ext (build/signoff/idac.extract.idac) | a_12390_86# of type xres, area 19,812,400 and perimeter 396,448 in Magic's unit of 5 nm (495.31 um2 and 1,982 um), 71.3 fF |
| Same node in the netlist | net_61_95_0_43 (12390 and 86 times 5 nm), the body of the resistor on g0 |
| PolyRes region of the PCell, measured in KLayout | 495.31 um2 |
| A lone rhigh PCell (w 0.5 um, l 98 um, b 9) extracted by `signoff extract` in a scratch project | one floating node net_0_0 at the cell origin, 68.0 fF to the substrate |

The floating node moves no figure. The kit's rhigh model carries the body capacitance itself (r3_cmc with ca 90 aF/um2 and cp 25 aF/um, split between the two ends and reduced only when postsim is set), and the extraction leaves postsim at 0. An AC run of that model at typical, with both ends tied, read 93.8 fF from the body to its bulk node. Magic's 71 fF therefore duplicates a capacitance that the simulation already has, and tying it away loses only its coupling to the gate lines above it.

## Check

The extraction's resistors are held to the schematic by a project test, which reads build/extracted/idac.spice (made by `make pytest` through `signoff extract signoff/idac.toml idac`). It compares every rhigh's two ends, body tie, w, l and b with circuits/idac.sp, and requires that the nets with no device terminal number exactly as many as the resistors, so a stray shape of the drawing would fail it. A missing extraction, or one older than layout/idac.py or circuits/idac.sp, fails the test. The test was seen to fail with t8 moved to t9 on one extracted resistor, with a capacitor to a new net added, and with the file missing or stale.
