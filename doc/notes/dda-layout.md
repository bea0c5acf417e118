# Drawn DDA

The DDA is drawn by layout/dda.py with the kit's PCells (library SG13_dev) and hand-placed wires. The script writes the GDS named by its only argument and prints the finger count and x centroid of every matched device, and every bus that runs more than 1 um past its last via to reach a strap:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/dda.py build/layout/dda.gds

The GDS is never committed. signoff/dda.toml judges it: DRC in the kit's KLayout deck, LVS against circuits/dda.sp, the extracted netlist, and the row stability on the dda_loop testbench.

## Floorplan

The cell is 310.6 x 133.4 um. Every transistor is a PCell with 10 um or 12.5 um fingers (8 um and less in the second stage). The gate fingers are joined by a poly bar on one side of the row, one bar for each run of fingers on the same gate, contacted on every finger and covered by Metal1. Source and drain strips reach horizontal Metal2 buses drawn over the devices, one bus a net and row. A strip on its own bar's net (the master diode, the mirror diode, every dummy) runs straight into the bar. Vertical Metal3 straps join the buses of a net from row to row. From the top, the rows are:

| Row | Well | Devices | Arrangement |
|---|---|---|---|
| load and bias | vdd | Xload, Xmaster, Xreplica, Xnullsource | left to right: Xload (32 fingers of 12.5 um), the master and replica block (16 fingers of 12.5 um) and Xnullsource (5 fingers of 10 um), on one ibias gate line. Xload and the bias block each have a dummy finger at both ends of their diffusion |
| tails | vdd | Xtail1, Xtail2 | two 25-finger halves, each with a dummy finger at its outer end, facing the load row across one n-well tie |
| tail1 well | tail1 | Xinp, Xfbp | one diffusion of 20 two-finger units placed ABBA, with a dummy finger at each end |
| tail2 well | tail2 | Xinn, Xfbn | as the tail1 well, mirrored about the centre line of the quad |
| mirror | substrate | Xmirror, Xmirrorout | seven diffusions of 2, 4, 4, 4, 4, 4 and 2 fingers of 12.5 um, each of one device, with a dummy finger at the outer end of the two end diffusions |
| lower left | substrate | Xcc1, Xcc2 | the two MIMs turned on their side, side by side, their plates' top edge 5.45 um below the mirror's gate line |
| lower right | substrate | Xdegen, Xdegenout and two dummies | four rhigh PCells on their side, 1 um apart, under the right half of the mirror |
| stage | substrate | Xdrive, Xnull, Xnulltop, Xnullbottom | right of Cc and under the resistors, 18 um above the ring's bottom side |

Cc's bottom plates (Metal5) are on out and its top plates (TopMetal1) on xc. The drive's out bus meets the right-hand bottom plate through a via stack beside Cc, the load's out reaches the left-hand bottom plate down the left edge of the cell, and xc reaches the top plate on TopMetal1 from a stack under Xnull.

A p+ ring (Activ 0.6 um wide, contacted all round and covered by Metal1) surrounds the two quad wells 1.0 um outside them. A second ring surrounds the mirror, Cc, the resistors and the stage. The two rings are joined by a Metal1 bridge at the centre line and share one pSD implant where they face each other. The vdd well and each quad well have their own n-well tie along the gate side of their rows.

## Matching

| Row | Order | Centroids |
|---|---|---|
| master and replica (a = Xmaster, b = Xreplica) | drain strips a b b a b a a b from left to right, each shared by two fingers | both at x = +78.010 um. The master holds the pair at the left end and the replica the pair at the right end, each beside a dummy |
| tails (a = Xtail1, b = Xtail2) | left half from its outer dummy inwards a b a b a b a b b a b b a, the inner a a single finger. The right half is the left half mirrored with a and b swapped, 1.50 um away | both at 0.000 |
| quad (a = inp or inn, b = fbp or fbn) | a b b a five times in two-finger units | all four at 0.000. inp and fbp lie 13.4 um above inn and fbn |
| mirror (A = Xmirror, B = Xmirrorout) | A2 B4 A4 B4 A4 B4 A2 | both at 0.000 |

Xload is not matched to another device in the row, and its centroid lies at x = -62.670 um.

With ten fingers of 10 um and a dummy at each end of the diffusion, master and replica have five drain strips of two fingers each, and five strips of one device and five of the other can't share a centroid at equal pitch. At 12.5 um each device has four strips, and the order a b b a b a a b gives them one centroid in a single diffusion while each device ends at one side of it. Xload takes the same fingers, so its 4:1 ratio to the master is drawn from equal units.

Xmirror's source is msrc and Xmirrorout's is xsrc, so no strip can be shared between the two devices and every change from one device to the other is a gap between diffusions. With twelve fingers each, both devices are symmetric about the row's centre, so their centroids agree without a solved gap, and each device has six active fingers beside the edge of a diffusion. The end dummies share the outer source strip, so their gate, source and drain are all on msrc and LVS drops them.

Each tail has an odd number of fingers, so that row stays two halves whose spacing the script solves. The centroids are printed rather than asserted, so a layout fault reaches LVS.

## Degeneration resistors

The four rhigh PCells (w 5 um, l 90.5 um, b 0) lie from x = 60.7 um to 151.5 um. From the top they are a dummy, Xdegen (msrc), Xdegenout (xsrc) and a dummy, so the pair is interleaved with a dummy at each outer side. Their right heads are joined by a Metal1 bar on device vss. A Metal1 frame on device vss runs along the top of the upper dummy and the bottom of the lower one and reaches each dummy's left head, so both ends of each dummy sit on vss and the pair has a vss line above and below it. msrc and xsrc reach the left heads on Metal3 straps from the mirror's buses and a short Metal2 step.

LVS drops a resistor whose two ends are on one net, as it drops a transistor whose gate, source and drain are, so the schematic holds no dummy. The extraction holds one net with no device terminal on each rhigh body, 45 fF to 49 fF to vss each and 189 fF in all, which is Magic's reading of the body (see the design note on the current DAC resistor bodies). Those 189 fF are part of dda.wiring_fF.

## vss

| Part | Drawn as |
|---|---|
| device vss | the Metal2 bus at y = -99.1 um under the stage, the sources of Xdrive and Xnullbottom on Metal1, the resistors' bar and frame on Metal1, and a Metal3 strap at x = 52.7 um from the bus up to y = -52.8 um |
| ring ties | the Metal1 of both rings, joined by the bridge |
| vss pin | a Metal2 piece at (151.78, -105.9) over the ring's bottom side, joined to the ring by two Via1 and to the end of the device bus |

The device vss and the ring ties meet only in the pin piece. With its two Via1 removed from a copy of the GDS, a KLayout connectivity probe of the diffusion, poly, contact, metal and via layers put both rings on one net, and the device bus, the resistor frame, the Metal3 strap and the drive's source strips on another. With the vias in place they are one net. The NMOS bulks and the resistors' bulk are the substrate, which only the rings tie.

## out, x and the bias nets

The load's drain strips run 1.5 um past the far edge of its diffusion to out's Metal2 bus, which therefore lies over no gate. The bus ends 11 um short of the bias block's diffusion, and out then runs down the left edge of the cell on Metal3 to the left-hand bottom plate of Cc. x runs from the quad's and mirror's buses to the drive's bar on a Metal3 strap at x = 54.84 um, beside Cc's right edge, with the device vss strap between them. ibias stays in the vdd well: the two gate lines lie beside the n-well tie (vdd), and a 2 um strap joins them across it. zgate comes down the right edge beside the second ring and runs 1.2 um under the resistor frame's bottom line to Xnulltop, which is the 78.6 um that the script prints for it.

Coupling between out and its neighbours, in fF:

| Pair | Before the redraw | This drawing | Part inside a device |
|---|---|---|---|
| out to ibias | 37.6 | 20.4 | 17.1 (17.2 before), Xload's drain strips beside its own gate fingers |
| out to x | 5.1 | 2.7 | 1.8, Xdrive's drain strips beside its own gate fingers |
| out to mirror | 6.1 | 1.2 | none |

Each figure is the sum of every capacitor between the two nets in the extracted netlist: before, from `signoff extract signoff/dda.toml dda` on the layout and schematic of commit 01360f2, and after, from build/signoff/dda/netlists/dda.spice of the run under Results. The part inside a device was found by removing the Via1 between the drain strips and their out bus in a copy of the GDS and extracting it with the kit's Magic set-up and the commands that sign-off uses, which leaves every strip a net of its own. Outside the devices, out now couples 3.3 fF to ibias (20.5 fF before) and 0.9 fF to x (3.3 fF before).

out to mirror comes from the fringe of Cc's plates at the mirror's gate line. With Cc's top edge 1.45 um below that line it read 4.6 fF, and a Metal3 vss line laid between them did not change the extracted figure. At 3.45 um it read 2.5 fF, and at 5.45 um 1.2 fF.

msrc carries 34.3 fF to vss and xsrc 2.9 fF. Magic gives every gate the area capacitance of its poly over the channel (about 0.09 fF/um2) as wiring, and the two mirror dummies put 26 fF of it on msrc. The same reading accounts for most of ibias to vdd (710 fF) and mirror to vss (325 fF).

## Schematic changes

| Change | Reason |
|---|---|
| Xmaster and Xreplica from 10 to 8 fingers, Xload from 40 to 32 (12.5 um fingers) | master and replica share one diffusion with a common centroid, each ending at one side, and the load has the master's fingers |
| Xmirror and Xmirrorout from 15 to 12 fingers (12.5 um) | an even count makes the mirror row symmetric with the two sources apart |
| the nine estimated wire loads (XCwire_*) removed | the extracted netlist carries the wiring capacitance |
| Xcc (100 x 100 um) split into Xcc1 and Xcc2, each 50 x 100 um | the kit allows at most 5625 um2 for one MIM (MIM.g). Area and capacitance are unchanged (the perimeter adds about 8 fF to 15 pF) |

No width or length changed. LVS compares total width after merging parallel devices, so it does not see finger counts, but the schematic follows the drawing. The split of a device into halves, groups or units needs no change either.

## Ports

| Port | Metal | Place (um) |
|---|---|---|
| vdd | Metal2 | left end of the load row's vdd bus, (-154.13, 16.3) |
| ibias | Metal2 | first via of the load row's gate line, (-146.06, 11.95) |
| itest | Metal2 | left end of the bias block's itest bus, (51.11, 20.3) |
| inp | Metal2 | first via of the tail1 well's gate line, (-104.91, -5.05) |
| fbp | Metal2 | left end of the tail1 well's fbp bus, (-94.15, -7.4) |
| inn | Metal2 | first via of the tail2 well's gate line, (-104.91, -29.15) |
| fbn | Metal2 | left end of the tail2 well's fbn bus, (-94.15, -26.8) |
| out | Metal2 | top of the out strap, (-152.5, 26.3) |
| vss | Metal2 | the pin piece, (151.78, -105.9) |

Each label is on the pin purpose and the text purpose.

## Results

From `signoff run -j 2 signoff/dda.toml` on commit f7bc31e (SIGNOFF PASS):

| Item | Value |
|---|---|
| DRC | no errors (density and antenna rules not run by sign-off) |
| LVS | match, 20 devices and 9 ports, end dummies dropped |
| Cell area (dda.area_um2) | 41,429 um2 (310.6 x 133.4 um) |
| Device boxes (PCell bounding boxes) | 69.5% of the cell |
| Metal2 | 29 buses and segments, 5.0 mm in total |
| Metal3 | 11 straps, 0.47 mm in total, the longest (zgate) 102 um |
| Wiring capacitance (dda.wiring_fF) | 2,342 fF in total |
| Planted fault (one inp finger on fbp) | caught by LVS |

Phase margin of dda_loop on the extracted DDA, in degrees, from the same run:

| Corner | out load, code 15 | out load, code 0 | test pin, code 15 | test pin, code 0 | Worst |
|---|---|---|---|---|---|
| typical | 87.8 | 95.3 | 79.0 | 85.1 | 79.0 |
| slow_cold | 87.6 | 97.9 | 78.9 | 87.8 | 78.9 |
| fast_hot | 89.3 | 93.5 | 80.5 | 83.2 | 80.5 |

The specification's limit is 45 deg. Every operating point was a true DC solution reached by gmin stepping, and sign-off noted no transient fallback. On the schematic (`signoff sim -j 2 signoff/dda.toml dda_loop --corner typical,slow_cold,fast_hot --schematic`) the worst margin reads 80.3, 80.3 and 81.6 deg, and 87.7, 90.2 and 85.0 deg with the schematic of commit 01360f2, which has no degeneration. The degeneration therefore costs 3.4 to 9.9 deg and the drawing 1.1 to 1.4 deg.

The kit's antenna deck, run by `python3 scripts/antenna_bench.py` on the GDS of commit f7bc31e, gave errors_dda = 0 (and 0 on the current DAC and the switch supply). No gate of the DDA reaches a long wire only through upper metal: the input gates carry at least 1000 um2 of gate on Metal2 alone, and every other gate net has a drain on it.

The models configuration (signoff/astmic.toml) was not run with this drawing.
