# Current DAC layout

The current DAC is drawn by layout/idac.py with the kit's PCells, which writes build/layout/idac.gds:

    $PYTHON_EXE layout/idac.py build/layout/idac.gds

Its schematic, circuits/idac.sp, has the layout's unit structure. A unit is one sg13_hv_nmos of 0.3 x 40 um, a length that the kit's nmosHV PCell and its PSP model accept. The four 0.3 x 10 um fingers in series of the first schematic shared their inner nodes across a whole segment, which a unit array can't reproduce and LVS can't match, because LVS merges parallel devices but not series ones. Each segment is now the parallel fingers of one device, and the function is unchanged: a reference diode of 12 units at 0.25 uA, a base of 16 units always on, and segment k switched at its drain, so that 16 units conduct at code 0 and 192 at code 15.

## Unit array

The 204 units (12 reference, 16 base, 176 switched) sit in one column of 217 rows at a pitch of 0.64 um, each unit a separate device with its channel along the row. Four substrate-tie rows break the column into five bands (see Substrate ties below). In each band one poly sheet forms every gate and is strapped to iref at both its ends. Sources go to a vss rail on the left, and each drain goes on Metal1 to its own vertical Metal2 bus in the channel on the right.

The two outer rows at each end, the centre row and the row on each side of every break are dummies, 13 rows in all. Their drain and source are on vss and their gate is on the sheet of their band. They appear in the schematic as one device (Xdummy, 13 fingers), since LVS keeps a dummy whose gate is not shorted. Every band is closed by dummy rows at both ends, so every unit sees the same surroundings along its length.

Units are numbered by their offset from the centre row (-102 to 102, without 0). A unit's row lies its offset times 0.64 um from the centre row, plus 3.98 um for each break between them (two dummy rows and the tie row's 2.70 um). Every segment and the reference take offsets that sum to zero. The breaks lie past offset 23 and short of 71 on each side, so each near triple below lies inside them and the two outer members of each far triple lie beyond the same breaks. Each centroid therefore falls exactly on the centre row, which the script asserts in um. A segment with an odd number of units takes a triple a, b, -(a + b), and its partner segment the mirrored triple:

| Segments | Triples |
|---|---|
| 0 and 1 | 72, 1, -73 |
| 3 and 7 | 71, 3, -74 |
| 8 and 9 | 6, 8, -14 |
| 10 and 12 | 7, 10, -17 |
| 13 and 14 | 11, 12, -23 |

Segments 0 and 1 consist of their triple alone, and segment 3 of its triple and one pair, so those two triples sit far out. Their root-mean-square offset is then 59 rows for segments 0 and 1 and 56 rows for segment 3, against 59 rows for the whole array, so a bowed gradient cancels in them nearly as well as a linear one. A triple with its outer unit on an end row would reach further, but would weight the smallest segments with twice the array's mean square offset. The remaining rows go out in mirrored pairs, dealt from the centre outwards to whichever segment lags most behind its share. The script prints the rows that each segment spans:

| Segment | Units | Rows |
|---|---|---|
| reference | 12 | -96 to 96 |
| base | 16 | -98 to 98 |
| 0 | 3 | -73 to 72 |
| 1 | 3 | -72 to 73 |
| 2 | 4 | -77 to 77 |
| 3 | 5 | -74 to 71 |
| 4 | 6 | -84 to 84 |
| 5 | 6 | -87 to 87 |
| 6 | 8 | -92 to 92 |
| 7 | 9 | -90 to 90 |
| 8 | 11 | -94 to 94 |
| 9 | 13 | -95 to 95 |
| 10 | 15 | -97 to 97 |
| 11 | 18 | -99 to 99 |
| 12 | 21 | -100 to 100 |
| 13 | 25 | -101 to 101 |
| 14 | 29 | -102 to 102 |

## Substrate ties

A unit's active is 40.68 um long. Ties at its two ends would leave its middle more than 20 um from both, and LU.b allows at most 20 um from any part of N+ Activ to a substrate tie. Six ptap1 rows, 0.78 um tall, therefore cross the column from x = -1.2 um to the units' drain ends:
- one under the bottom vss rail;
- one above the top gate strap;
- four in the breaks, after offsets 24 and 64 on each side of the centre row.

Each tie row's Metal1 joins the vss rail on the left. The vertical ties on the left and in the switch column remain. No part of a unit's active is farther than 17.5 um from a tie: the active left over after the ties are sized by 17.5 um is empty, and by 17.0 um it is not.

A break holds, from the dummy row below to the dummy row above:
- the gate contacts 0.45 um past the dummy's active, and the poly's end 0.38 um further;
- 0.3 um of space, the tie row's 0.78 um, and 0.3 um of space;
- the next band's poly end and gate contacts.

That makes 3.04 um from active to active, and the column is 15.9 um taller than it would be unbroken. The design note on the current DAC's substrate ties gives the rule that the first drawing broke.

## Bus channel

The channel holds 19 vertical Metal2 buses at a pitch of 0.7 um from x = 41.6 um, in this order from the array outwards:

| Track | Net |
|---|---|
| 1 | iref |
| 2 | vss |
| 3 | ibias |
| 4 | vss |
| 5 to 19 | d0 to d14 |

The bias nets run beside vss only. iref takes the outer track, and ibias sits between two vss tracks ahead of the switched drains. Both vss tracks reach the bottom rail through their own Via1. ibias is kept near the array because a unit's Metal1 strap runs beside the straps of its neighbouring rows, 0.34 um apart, for the length of the shorter one. On the far track the base units' straps are the longest in the array, and they ran beside d14's straps for 112 um in all.

The coupling from each bias net was read from `signoff extract signoff/idac.toml idac` (build/extracted/idac.spice), summing every capacitor between the two nets. The old order (vss, iref, d0 to d14, ibias) was extracted on commit a26738b, whose layout is that of e0cb11a, and the present one on commit df85b10:

| Net | iref, old order (fF) | iref, present (fF) | ibias, old order (fF) | ibias, present (fF) |
|---|---|---|---|---|
| d0 | 15.57 | 0.13 | 0.47 | 0.57 |
| d1 | 0.14 | 0.13 | 0.47 | 0.55 |
| d2 | 0.55 | 0.42 | 0.46 | 0.57 |
| d3 | 0.18 | 0.20 | 1.91 | 1.38 |
| d4 | 0.21 | 0.23 | 0.53 | 0.61 |
| d5 | 0.21 | 0.23 | 1.73 | 1.14 |
| d6 | 0.27 | 0.30 | 0.48 | 0.65 |
| d7 | 0.30 | 0.34 | 1.31 | 0.93 |
| d8 | 0.56 | 0.54 | 1.31 | 1.03 |
| d9 | 1.02 | 0.87 | 6.74 | 2.69 |
| d10 | 2.87 | 2.11 | 2.49 | 1.49 |
| d11 | 0.59 | 0.67 | 2.91 | 1.49 |
| d12 | 0.69 | 0.79 | 0.92 | 1.09 |
| d13 | 1.22 | 1.19 | 6.56 | 2.65 |
| d14 | 1.78 | 1.60 | 27.55 | 4.53 |
| d0 to d14 | 26.16 | 9.75 | 55.82 | 21.38 |
| vss | 518.1 | 593.0 | 15.4 | 47.9 |

iref to ibias is 0.53 fF in the old order and 0.79 fF now. iref's 593 fF to vss holds the eight more dummy rows and the gate straps beside each tie row, which the column without breaks (516 fF on commit 0962612) did not have. What remains from a bias net to a drain is the short stretch where neighbouring unit straps run side by side before the bias strap ends, and the drain straps crossing under the bias buses. It is largest for the segments whose rows most often border reference or base rows (d10 borders the reference rows 12 times, d14 the base rows 9 times). A trial on an uncommitted copy of the script, with iref and vss exchanged and a vss track between d14 and ibias but ibias still on the far track, read iref to d0 0.15 fF and ibias to d14 12.1 fF, which is why ibias was moved.

## Switches, resistors and capacitors

The 15 switches stand in a column right of the bus channel, each with its source on its segment's bus through a Metal3 strap at the switch's height and its drain on the ibias bus through a Metal4 strap 0.9 um lower. The two straps cross the same drain buses, so they are kept on different layers and heights. The via stacks of the drain strap stand on the ibias bus and beside the switch, clear of the unit rows' Metal1 and Via1, because the switch rows are not on the unit grid. Above each switch's gate contact an off HV NMOS lies on its side with its drain on the gate, as the gate's antenna protection, because the gate otherwise reaches its capacitor's TopMetal1 plate only through the gate resistor (antenna design note). A second substrate tie runs beside them, and its Metal1 carries vss to every protection device. Each gate resistor (rhigh, 0.5 um, l 98 um, 9 bends) lies on its side to the right, and the 1 pF capacitors sit in a 3 x 5 grid over the resistors. Each capacitor's top plate reaches its switch gate through a TopVia1 on a Metal5 island left of its bottom plate and a Metal4 line below the grid. The bottom plates are joined on Metal5 and return to vss through a via stack at the bottom edge.

## Ports

| Port | Label | Place |
|---|---|---|
| vss | Metal1 | substrate-tie rail left of the array |
| iref | Metal2 | iref bus, top end |
| ibias | Metal2 | ibias bus, top end |
| t0 to t14 | Metal1 | outer pad of each gate resistor |
| tb0 to tb14 | Metal2 | pads along the bottom edge, connected to nothing, as in the schematic |

## Results

From `signoff run -j 2 signoff/idac.toml` on commit df85b10, which ended in SIGNOFF PASS, and on the same commit `python3 scripts/antenna_bench.py` (the kit's antenna deck flat on one thread on every drawn block) and `python3 scripts/layout_rules.py` (LU.b and the wide-metal spacings read in full on every drawn block):

| Item | Value |
|---|---|
| Cell | 163.7 x 158.5 um, idac.area_um2 25,946 |
| DRC | no errors (density rules not run) |
| Antenna rules (the kit's deck, flat) | no errors |
| Layout rules read in full | no errors |
| LVS | match |
| Extracted netlist | 247 sg13_hv_nmos (217 units and dummies, 15 switches, 15 antenna protection devices), 15 rhigh, 15 cap_cmim, 489 wiring capacitors, idac.wiring_fF 2,456 |
| ratio_error_pct, extracted | 1.117% typical (code 5), 1.169% slow_cold (code 2), 1.301% fast_hot (code 5) |

The column before the tie rows (commit 0962612, same command) read the same ratio errors at the same codes, on 23,759 um2 (163.7 x 145.2 um) with idac.wiring_fF 2,350. The old bus order (commit e0cb11a, `signoff run -j 3 signoff/idac.toml`) read the same ratio errors, with idac.wiring_fF 2,316.

On commit ff3e47d, whose layout had a dantenna on each gate, the dac testbench of the models configuration (`signoff sim signoff/astmic.toml dac --corner typical`), with the extracted DAC and the clocked counter, read test_bias_ratio 1.165%.

The layout before any antenna protection and the spread of segments 0, 1 and 3 (2026-12-23, same command) read 1.117%, 1.169% and 1.301% extracted and 1.118%, 1.169% and 1.303% on the schematic, and 1.02% to 1.74% (sigma 0.22%) over 20 mismatch samples at typical. The mismatch samples were not run again on the present layout.

The testbench benches/idac_ratio.sp sweeps the code in one DC sweep, so every code is a true operating point.

The whole-circuit testbenches simulate each unit as its own device once the extracted netlist replaces the schematic, which was 224 MOS against 33 in the schematic (83 in the series-stack schematic before it) when the times below were taken, and is 247 against 48 with the antenna protection devices and the tie rows' dummies. With the extracted DAC in place of the schematic, the gain testbench at typical read the same gains (19.983 dB to 19.998 dB) and took 139 s against 103 s, and the dac testbench read 1.170% in both cases and took 139 s against 95 s to 119 s. Each pair ran on the shared machine under changing load, so the times are rough.

The extracted netlist holds 15 nets that belong to no device terminal (net_61_95_*, 70.6 to 71.3 fF to vss and at most 1.23 fF to a gate node), which sign-off ties to ground through 1e15 ohm. Each is the body of a gate resistor as Magic reads it, not a shape of the drawing (the note on the current DAC resistor bodies). The project's tests compare the extracted resistors' terminals and sizes with the schematic.
