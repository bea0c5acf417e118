# Switch supply layout

The switch supply is drawn by layout/vsw.py with the kit's PCells, which writes build/layout/vsw.gds:

    $PYTHON_EXE layout/vsw.py build/layout/vsw.gds

Its schematic, circuits/vsw.sp, has the layout's unit structure: a string of 60 rhigh units (0.5 x 96 um) from vdd to vsw, 12 sg13_hv_nmos gate capacitors (w 170 um, l 10 um, 10 fingers of 17 um) and 6 cap_cmim (68.5 x 74.5 um) from vsw to vss. The first schematic had 24 gates of 100 um and 4 MIMs of 70 x 70 um. In the drawn floorplan the MIM covers the whole cell, the string included, so six MIMs fit above it, and fewer but wider gates fill the two columns beneath. The totals are unchanged (136 pF and 18.7 Mohm at typical).

## Floorplan

The cell is 213.3 x 154.9 um. Two columns of gate capacitors stand side by side, the left one with four pairs of rows and the right one with two. The string lies above the right column. The six MIMs sit in a 3 x 2 grid over everything, and three Metal2 buses run along the left edge down to the pins in the bottom left corner.

## Gate capacitors

Each pair holds two devices that face one gate bar, the lower one drawn as placed and the upper one mirrored. The bar is poly joining the finger ends, contacted every 0.5 um and covered by a Metal1 line on vsw. Every source and drain strip is on vss and runs out on Metal1 to a rail on the outer side of its row. The upper rail (0.5 um wide) keeps 0.23 um from the Metal1 of the next pair's tie, past the 0.22 um that M1.e asks beside a line wider than 0.3 um (note on the switch supply's rail spacing). One ThickGateOx region covers each pair.

A ptap1 strip lies under every pair and above the last, so no N+ Activ is more than 18.1 um from a substrate tie (LU.b allows 20 um). In the left column's upper two pairs the rails, gate lines and ties reach only across that column, and in the lower two they span both.

## Resistor string

The 60 units lie horizontally at a pitch of 0.9 um, 96 um long, and are folded by Metal1 jumpers at alternate ends, so both ends of the string are at its left side. The lowest unit's free end drops on Metal2 to the gate line of the right column's upper pair, which is vsw. The highest unit's free end rises on Metal2 to the vdd pin at the top edge. No dummy units are drawn, because the string sets an absolute value and is matched to nothing.

The units' implants abut at this pitch, and one block of nSD, pSD and EXTBlock covers the whole string (see the DRC failure below).

## Wiring and vss

| Net | Drawn as |
|---|---|
| vsw | the gate lines, the Metal2 bus at x = -1.0 um, and the MIM top plates |
| vss (devices) | the source and drain rails, the Metal2 bus at x = -2.0 um, and the MIM bottom plates |
| vss (ties) | the ptap1 strips and the Metal2 bus at x = -3.0 um |

The device vss and the tie strap meet only in the Metal2 piece that carries the vss pin. With that piece removed, a KLayout connectivity probe of the metal and via layers found the two buses on separate nets, the bottom plates on the device bus and the top plates on vsw.

The bottom plates (Metal5) are joined by Metal5 straps across the gaps between them and drop through Via1 to Via4 stacks onto the upper rails at five points. The top plates (TopMetal1) are joined by TopMetal1 straps across the same gaps and drop at three Metal5 islands in the vertical gaps, through TopVia1 and a via stack, onto the vsw gate lines below.

## Ports

| Port | Label | Place |
|---|---|---|
| vdd | Metal2 | top end of the string's riser, at (106.2, 151.9) |
| vss | Metal2 | piece joining the device and tie buses, at (-2.5, -2.25) |
| vsw | Metal2 | bottom end of the vsw bus, at (-1.0, -2.25) |

Each label is on the pin purpose and the text purpose.

## Antenna rules

The kit's antenna deck, run flat on one thread on commit df85b10,

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/vsw.gds \
        --topcell=vsw --run_mode=flat --mp=1 --antenna_only --run_dir=RUN_FOLDER

reported no errors. The MIM top plates reach the gates only through upper metal and the string, but vsw carries 20,400 um2 of gate against about 30,400 um2 of TopMetal1, a cumulative ratio near 1.5 against the 200 allowed without a protection diode. No protection device is drawn.

## Sizing at the corners

Read from ngspice operating-point and 1 kHz AC runs of one device of each kind, biased at the corner's vdd, with the kit's corner libraries:

| Corner | rhigh unit | String | Gate device | MIM | Total | RC |
|---|---|---|---|---|---|---|
| typical | 311.2 kohm | 18.67 Mohm | 7.50 pF | 7.67 pF | 136.0 pF | 2.54 ms |
| slow_cold | 432.7 kohm | 25.96 Mohm | 7.22 pF | 8.43 pF | 137.3 pF | 3.56 ms |
| fast_hot | 204.0 kohm | 12.24 Mohm | 7.79 pF | 6.90 pF | 134.8 pF | 1.65 ms |

At fast_hot the pole is at 96 Hz and the droop for a code step of 15 pC is 111 mV. Eight time constants at slow_cold are 28.5 ms, within the 40 ms power-down hold.

## Results

From `signoff run -j 2 signoff/vsw.toml` on commit df85b10, which ended in SIGNOFF PASS:

| Item | Value |
|---|---|
| Cell | 213.3 x 154.9 um, vsw.area_um2 33,045 |
| DRC | no errors (density rules not run) |
| LVS | match, 78 devices and 3 ports |
| Wiring | vsw.wiring_fF 3,088 (2,411 fF from vsw to vss, 494 fF from the string's inner nodes to vss, 0.2 fF from vdd to vsw) |

The testbench benches/vsw_filter.sp feeds the extracted filter from vdd with a 1 V AC ripple in series, loads vsw with the schematics of the level-shifter bank and the feedback network at a static code, and takes the worse of codes 0 and 15. The shifters share the rippling vdd, as in the core. It prints attenuation_db and vsw_drop_mv, the largest DC drop of vsw from vdd, and fails the row when that drop exceeds 150 mV:

| Corner | Code 0 | Code 15 | Drop, code 0 | Drop, code 15 | attenuation_db |
|---|---|---|---|---|---|
| typical | 24.34 dB | 24.49 dB | 0.113 mV | 0.105 mV | 24.341 |
| slow_cold | 27.29 dB | 27.44 dB | -0.020 mV | -0.013 mV | 27.294 |
| fast_hot | 19.98 dB | 20.06 dB | 22.73 mV | 17.56 mV | 19.984 |

On the schematic instead of the extraction (`signoff sim signoff/vsw.toml vsw_filter --corner CORNER --schematic`, same commit), the row reads 24.206, 27.160 and 19.849 dB, about 0.13 dB lower because it lacks the 2.4 pF of wiring on vsw. The schematic filter alone and unloaded, run in ngspice with the kit's corner libraries, gives 24.08, 27.02 and 20.37 dB. The load therefore adds 0.12 dB at typical and 0.14 dB at slow_cold through its capacitance, but takes 0.52 dB away at fast_hot, which is about 6% more ripple current into vsw than the string carries. The likely source is the leakage of the off drivers, whose gates sit on the rippling vdd. It was not traced further.

Every operating point is a DC solution. At fast_hot ngspice reached it after dynamic gmin stepping at both codes, and at the other corners directly. No run fell back to a transient, and sign-off gave no note about it. At slow_cold vsw reads 13 to 20 uV above vdd, which is within the solver's current tolerance (1 pA through 26 Mohm). A copy of the fast_hot run with a 100 nA sink added on vsw read a drop of 1,230 mV, and the testbench printed attenuation_db = 0 as it should.

The mismatch was not simulated. The models configuration's testbenches were not run with the new schematic.

## DRC failure at the string

The first drawing of the string, with each unit's own implants at a pitch of 0.9 um, gave 177 errors of pSD.b and 118 of EXTB.b in `signoff run signoff/vsw.toml --only drc`. The units' bodies carry implants 0.9 um wide, which abut at that pitch, but the heads' implants are 40 nm narrower, so a notch of 40 nm opened between every two heads. One block of nSD, pSD and EXTBlock over the whole string removed the notches. DRC then passed and LVS still matched.
