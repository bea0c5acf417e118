# Drawn DDA

The DDA is drawn by layout/dda.py with the kit's PCells (library SG13_dev) and hand-placed wires. The script writes the GDS named by its only argument and prints the finger count and x centroid of every matched device:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/dda.py build/layout/dda.gds

The GDS is never committed. signoff/dda.toml judges it: DRC in the kit's KLayout deck, LVS against circuits/dda.sp, the extracted netlist, and the row stability on the dda_loop testbench.

## Floorplan

Every device is a row of PCells with 10 um fingers (8 um and less in the second stage). The gate fingers of a PCell are joined by a poly bar on one side of the row, contacted on every finger and covered by Metal1. Source and drain strips reach horizontal Metal2 buses drawn over the devices themselves, one bus a net and row, so a row needs no wiring channel and each bus ends at its last via. A strip on its own gate's net (the master diode, the mirror diode, every dummy) runs straight into the bar. Vertical Metal3 straps join the buses of a net from row to row. All rows are centred on one vertical axis, and from the top they are:

| Row | Well | Devices | Arrangement |
|---|---|---|---|
| load and bias | vdd | Xload, Xmaster, Xreplica | Xload as two 20-finger halves on either side of a 20-finger master and replica block, a dummy at each end of the block. Drains alternate master and replica, the master owning both end fingers |
| tails | vdd | Xtail1, Xtail2 | two 25-finger halves with a dummy at each outer end, facing the load row across one n-well tie |
| tail1 well | tail1 | Xinp, Xfbp | ten 2-finger units each, ABBA, a dummy unit at each end |
| tail2 well | tail2 | Xinn, Xfbn | as the tail1 well, mirrored about the centre line of the quad |
| mirror | substrate | Xmirror, Xmirrorout | two 15-finger halves with a dummy at each outer end, interdigitated in finger pairs |
| stage | substrate | Xdrive, Xnull, Xnulltop, Xnullbottom, Xnullsource | at the bottom right, beside Cc, Xnullsource in its own small vdd well |

Cc is the two MIMs of the schematic turned on their side and placed side by side in the lower left, 1.0 um below the mirror row, with the bottom plates (Metal5) on out and the top plates (TopMetal1) on xc. The drive's out bus meets the bottom plate through a via stack between the drive and the right-hand MIM, and xc reaches the top plate on TopMetal1 from a stack under Xnull.

A p+ ring on vss (Activ 0.6 um wide, contacted all round and covered by Metal1) surrounds the two quad wells 1.0 um outside them. A second ring surrounds the mirror row, the stage and Cc, and the mirror's sources run directly into its upper side. The two rings are joined by a Metal1 bridge at the centre line and share one pSD implant where they face each other. The vdd well and each quad well have their own n-well tie along the gate side of their rows.

## Matching

Each tail and the mirror pair have an odd number of fingers (25 and 15), so a single diffusion can't give two devices the same centroid. Each such row is drawn as two halves, the right half being the left half mirrored with the two devices swapped, and the script solves the spacing between the halves so that the centroids coincide. The spacing comes out as 1.5 um for the tails and 10.08 um for the mirror. The drain order from the outer end of the left half inwards is:

| Row | Left half, outer end to centre | Right half |
|---|---|---|
| tails (a = Xtail1, b = Xtail2) | a b a b a b a b b a b b a, the inner a a single finger | mirrored, a and b swapped |
| mirror (a = Xmirror, b = Xmirrorout) | b a b a b a b a, the outer b a single finger | mirrored, a and b swapped |

Drain strips alternate with source strips, so every listed drain but the single one carries two fingers. The script's printout for the committed layout puts every matched device (Xtail1, Xtail2, Xmaster, Xreplica, Xload, Xinp, Xfbp, Xinn, Xfbn, Xmirror, Xmirrorout) at x = 0.000 um. The centroids are printed rather than asserted, so a layout fault reaches LVS. The quad's four devices share the x centroid, and inp and fbp lie 13.4 um above inn and fbn.

## Schematic changes

| Change | Reason |
|---|---|
| The nine estimated wire loads (XCwire_*) are removed | The extracted netlist carries the wiring capacitance |
| Xcc (100 x 100 um) becomes Xcc1 and Xcc2, each 50 x 100 um | The kit allows at most 5625 um2 for one MIM (MIM.g). Area and capacitance are unchanged (the perimeter adds about 8 fF to 15 pF) |

No size changed for the new floorplan. The end dummies have gate, source and drain on one net, so LVS drops them and the schematic holds none of them. LVS compares total width after merging parallel devices, so the split of a device into halves or units needs no change either.

## Results

From `signoff run -j 2 signoff/dda.toml` on commit 5c01f24 (SIGNOFF PASS):

| Item | Value |
|---|---|
| DRC | no errors (density and antenna rules not run by sign-off) |
| LVS | match, end dummies dropped |
| Cell area (dda.area_um2) | 42,888 um2 (348.5 x 123.0 um) |
| Device boxes (PCell bounding boxes) | 64.7% of the cell |
| Metal2 | 26 buses and segments over 3 um, 5.0 mm in total |
| Metal3 | 7 straps, 0.48 mm in total, the longest (out) 109 um |
| Wiring capacitance (dda.wiring_fF) | 2,143 fF in total |
| Planted fault (an inp unit on fbp) | caught by LVS |

The largest wiring loads, summed over every pair that holds the net, are ibias (854 fF), vdd (769 fF), vss (539 fF), mirror (466 fF), tail1 and tail2 (315 fF and 317 fF), out (173 fF) and x (129 fF). Each input carries 164 fF to 167 fF, of which 13 fF is to the other gate of its own well.

Phase margin of dda_loop on the extracted DDA, in degrees, from the same run:

| Corner | out load, code 15 | out load, code 0 | test pin, code 15 | test pin, code 0 | Worst |
|---|---|---|---|---|---|
| typical | 97.2 | 97.5 | 87.5 | 87.1 | 87.1 |
| slow_cold | 99.5 | 101.1 | 89.5 | 90.7 | 89.5 |
| fast_hot | 95.9 | 94.8 | 86.4 | 84.3 | 84.3 |

The specification's limit is 45 deg. Every operating point was a true DC solution reached by gmin stepping, and sign-off noted no transient fallback.

The kit's antenna deck, run by hand on the GDS of commit 5c01f24, gave no error:

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/dda.gds --topcell=dda --run_mode=flat --mp=1 --antenna_only --run_dir=RUN_FOLDER

The whole core was run at typical with the layout of commit 5c01f24, the DDA and the current DAC extracted and the other blocks as schematics (sign-off reports such runs as "met on the schematic"):

| Command | Figures |
|---|---|
| `signoff sim signoff/astmic.toml stability --corner typical` | phase_margin_deg 87.057 (worst of 16 codes and both loads) |
| `signoff sim signoff/astmic.toml gain --corner typical` | 20 Hz gain 19.983 dB to 19.998 dB, loop_balance 0.044 mV, -3 dB frequency 329 Hz at code 0 and 3842 Hz at code 15 |

Neither run noted a transient fallback.
