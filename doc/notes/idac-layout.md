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

## Switches, resistors and capacitors

The 15 switches stand in a column right of the bus channel, each with its drain on the ibias bus through a Metal2 strap and its source on its segment's bus through Metal3. The drain strap is on Metal2 because the switch rows are not on the unit grid, and a Metal1 strap would fall beside a base unit's Metal1 on the ibias bus wherever the rows are dealt that way. Above each switch's gate contact an off HV NMOS lies on its side with its drain on the gate, as the gate's antenna protection, because the gate otherwise reaches its capacitor's TopMetal1 plate only through the gate resistor (antenna design note). A second substrate tie runs beside them, and its Metal1 carries vss to every protection device. Each gate resistor (rhigh, 0.5 um, l 98 um, 9 bends) lies on its side to the right, and the 1 pF capacitors sit in a 3 x 5 grid over the resistors. Each capacitor's top plate reaches its switch gate through a TopVia1 on a Metal5 island left of its bottom plate and a Metal4 line below the grid. The bottom plates are joined on Metal5 and return to vss through a via stack at the bottom edge.

## Ports

| Port | Label | Place |
|---|---|---|
| vss | Metal1 | substrate-tie rail left of the array |
| iref | Metal2 | iref bus, top end |
| ibias | Metal2 | ibias bus, top end |
| t0 to t14 | Metal1 | outer pad of each gate resistor |
| tb0 to tb14 | Metal2 | pads along the bottom edge, connected to nothing, as in the schematic |

## Results

From `signoff run -j 3 signoff/idac.toml` on commit e0cb11a, which ended in SIGNOFF PASS, and `signoff sim signoff/astmic.toml antenna` on the same commit:

| Item | Value |
|---|---|
| Cell | 163.7 x 145.2 um, idac.area_um2 23,759 |
| DRC | no errors (density rules not run) |
| Antenna rules (the kit's deck, flat) | no errors |
| LVS | match |
| Extracted netlist | 239 sg13_hv_nmos (209 units and dummies, 15 switches, 15 antenna protection devices), 15 rhigh, 15 cap_cmim, 456 wiring capacitors, idac.wiring_fF 2,316 |
| ratio_error_pct, extracted | 1.117% typical (code 5), 1.169% slow_cold (code 2), 1.301% fast_hot (code 5) |

On commit ff3e47d, whose layout had a dantenna on each gate, the dac testbench of the models configuration (`signoff sim signoff/astmic.toml dac --corner typical`), with the extracted DAC and the clocked counter, read test_bias_ratio 1.165%.

The layout before any antenna protection and the spread of segments 0, 1 and 3 (2026-12-23, same command) read 1.117%, 1.169% and 1.301% extracted and 1.118%, 1.169% and 1.303% on the schematic, and 1.02% to 1.74% (sigma 0.22%) over 20 mismatch samples at typical. The mismatch samples were not run again on the present layout.

The testbench benches/idac_ratio.sp sweeps the code in one DC sweep, so every code is a true operating point.

The whole-circuit testbenches simulate each unit as its own device once the extracted netlist replaces the schematic, which was 224 MOS against 33 in the schematic (83 in the series-stack schematic before it) when the times below were taken, and is 239 against 48 with the antenna protection devices. With the extracted DAC in place of the schematic, the gain testbench at typical read the same gains (19.983 dB to 19.998 dB) and took 139 s against 103 s, and the dac testbench read 1.170% in both cases and took 139 s against 95 s to 119 s. Each pair ran on the shared machine under changing load, so the times are rough.

The extracted netlist holds 15 nets that belong to no device terminal, one beside each gate resistor (net_61_95_*, about 71 fF to vss and at most 0.13 fF to a gate node), which sign-off ties to ground through 1e15 ohm. The resistors' own terminals, body on vss included, are as in the schematic. Where those shapes come from in the drawing was not traced; their coupling moves the gate edges by a negligible amount.
