# Current DAC layout

The current DAC is drawn by layout/idac.py with the kit's PCells, which writes build/layout/idac.gds:

    $PYTHON_EXE layout/idac.py build/layout/idac.gds

Its schematic, circuits/idac.sp, has the layout's unit structure. A unit is one sg13_hv_nmos of 0.3 x 40 um, a length that the kit's nmosHV PCell and its PSP model accept. The four 0.3 x 10 um fingers in series of the first schematic shared their inner nodes across a whole segment, which a unit array can't reproduce and LVS can't match, because LVS merges parallel devices but not series ones. Each segment is now the parallel fingers of one device, and the function is unchanged: a reference diode of 12 units at 0.25 uA, a base of 16 units always on, and segment k switched at its drain, so that 16 units conduct at code 0 and 192 at code 15.

## Unit array

The 204 units (12 reference, 16 base, 176 switched) sit in one column of 209 rows at a pitch of 0.64 um, each unit a separate device with its channel along the row. One poly sheet forms every gate and is strapped to iref above and below the column. Sources go to a vss rail with a substrate tie on the left, and each drain goes on Metal1 to its own vertical Metal2 bus in the channel on the right.

The two outer rows at each end and the centre row are dummies, with drain and source on vss and their gate on the shared sheet. They appear in the schematic as one device (Xdummy), since LVS keeps a dummy whose gate is not shorted. Every unit sees the same surroundings along its length, so the ring is closed by the end rows.

Rows are numbered by their offset from the centre row (-102 to 102, without 0). Every segment and the reference take rows whose offsets sum to zero, so each centroid falls exactly on the centre row, which the script asserts. A segment with an odd number of units takes a triple a, b, -(a + b), and its partner segment the mirrored triple:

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

The coupling from each bias net was read from `signoff extract signoff/idac.toml idac` (build/extracted/idac.spice), summing every capacitor between the two nets. The old order (vss, iref, d0 to d14, ibias) was extracted on commit a26738b, whose layout is that of e0cb11a, and the present one on commit 0962612:

| Net | iref, old order (fF) | iref, present (fF) | ibias, old order (fF) | ibias, present (fF) |
|---|---|---|---|---|
| d0 | 15.57 | 0.13 | 0.47 | 0.57 |
| d1 | 0.14 | 0.13 | 0.47 | 0.55 |
| d2 | 0.55 | 0.42 | 0.46 | 0.56 |
| d3 | 0.18 | 0.20 | 1.91 | 1.38 |
| d4 | 0.21 | 0.23 | 0.53 | 0.61 |
| d5 | 0.21 | 0.23 | 1.73 | 1.14 |
| d6 | 0.27 | 0.30 | 0.48 | 0.66 |
| d7 | 0.30 | 0.34 | 1.31 | 0.94 |
| d8 | 0.56 | 0.54 | 1.31 | 1.02 |
| d9 | 1.02 | 0.87 | 6.74 | 2.67 |
| d10 | 2.87 | 2.11 | 2.49 | 1.49 |
| d11 | 0.59 | 0.67 | 2.91 | 1.53 |
| d12 | 0.69 | 0.79 | 0.92 | 1.07 |
| d13 | 1.22 | 1.19 | 6.56 | 2.58 |
| d14 | 1.78 | 1.60 | 27.55 | 4.55 |
| d0 to d14 | 26.16 | 9.74 | 55.82 | 21.32 |
| vss | 518.1 | 516.4 | 15.4 | 44.7 |

iref to ibias is 0.53 fF in the old order and 0.78 fF now. What remains from a bias net to a drain is the short stretch where neighbouring unit straps run side by side before the bias strap ends, and the drain straps crossing under the bias buses. It is largest for the segments whose rows most often border reference or base rows (d10 borders the reference rows 12 times, d14 the base rows 9 times). A trial on an uncommitted copy of the script, with iref and vss exchanged and a vss track between d14 and ibias but ibias still on the far track, read iref to d0 0.15 fF and ibias to d14 12.1 fF, which is why ibias was moved.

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

From `signoff run -j 2 signoff/idac.toml` on commit 0962612, which ended in SIGNOFF PASS, and the antenna testbench's deck run on idac alone on the same commit (`run_deck` of scripts/antenna_bench.py, the kit's deck flat on one thread):

| Item | Value |
|---|---|
| Cell | 163.7 x 145.2 um, idac.area_um2 23,759 |
| DRC | no errors (density rules not run) |
| Antenna rules (the kit's deck, flat) | no errors |
| LVS | match |
| Extracted netlist | 239 sg13_hv_nmos (209 units and dummies, 15 switches, 15 antenna protection devices), 15 rhigh, 15 cap_cmim, 490 wiring capacitors, idac.wiring_fF 2,350 |
| ratio_error_pct, extracted | 1.117% typical (code 5), 1.169% slow_cold (code 2), 1.301% fast_hot (code 5) |

The old bus order (commit e0cb11a, `signoff run -j 3 signoff/idac.toml`) read the same area and ratio errors at the same codes, with idac.wiring_fF 2,316 and 456 wiring capacitors. The extra 34 fF are the second vss track and the Metal4 drain straps.

On commit ff3e47d, whose layout had a dantenna on each gate, the dac testbench of the models configuration (`signoff sim signoff/astmic.toml dac --corner typical`), with the extracted DAC and the clocked counter, read test_bias_ratio 1.165%.

The layout before any antenna protection and the spread of segments 0, 1 and 3 (2026-12-23, same command) read 1.117%, 1.169% and 1.301% extracted and 1.118%, 1.169% and 1.303% on the schematic, and 1.02% to 1.74% (sigma 0.22%) over 20 mismatch samples at typical. The mismatch samples were not run again on the present layout.

The testbench benches/idac_ratio.sp sweeps the code in one DC sweep, so every code is a true operating point.

The whole-circuit testbenches simulate each unit as its own device once the extracted netlist replaces the schematic, which was 224 MOS against 33 in the schematic (83 in the series-stack schematic before it) when the times below were taken, and is 239 against 48 with the antenna protection devices. With the extracted DAC in place of the schematic, the gain testbench at typical read the same gains (19.983 dB to 19.998 dB) and took 139 s against 103 s, and the dac testbench read 1.170% in both cases and took 139 s against 95 s to 119 s. Each pair ran on the shared machine under changing load, so the times are rough.

The extracted netlist holds 15 nets that belong to no device terminal (net_61_95_*, 70.6 to 71.3 fF to vss and at most 1.23 fF to a gate node), which sign-off ties to ground through 1e15 ohm. Each is the body of a gate resistor as Magic reads it, not a shape of the drawing (the note on the current DAC resistor bodies). The project's tests compare the extracted resistors' terminals and sizes with the schematic.
