# Current DAC switch gates failing the antenna rules

## Failure
The kit's antenna deck, run flat on one thread on the drawn current DAC of commit 9414edc,

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/idac.gds \
        --topcell=idac --run_mode=flat --mp=1 --antenna_only --run_dir=RUN_FOLDER

reported 30 errors, 15 of Ant.b_TopMetal1 and 15 of Ant.b_TopMetal2, one of each on every switch gate. The cumulative ratio of metal to gate area was 2,144 to 2,206 against the limit of 200 for a gate without a protection diode. Sign-off runs no antenna rules on a drawn block, so its DRC had passed.

## Cause
Each switch gate (0.6 x 0.5 um, 0.3 um2) is joined through Metal2 to Metal5 and TopVia1 to the 635 um2 TopMetal1 top plate of its 1 pF slow-edge capacitor. Its only other connection is the gate resistor (rhigh) to t0 to t14, so no diffusion on the gate's net can discharge the plate while TopMetal1 is etched.

## Fix
A dantenna of the kit's default size (0.78 x 0.78 um, above the 0.16 um2 that the deck counts as a diode) is placed 0.45 um above each switch's gate contact, and its Metal1 joins the contact pad. The diode gets Metal1 over its whole Activ and 0.05 um beyond, because the PCell's own Metal1 covers only its contacts (M1.c1). With the diode present the gate is judged against 20,000 (Ant.e), and the deck reports no errors.

circuits/idac.sp holds the 15 diodes as Xantenna0 to Xantenna14 (anode vss, cathode gk, w and l 0.78 um), in the terminal order of the kit's dantenna model. Sign-off's extraction writes each as a dantenna subcircuit with the substrate first, and its match compares the diodes: with one diode reversed or removed in a copy of the schematic, `signoff extract signoff/idac.toml idac` failed. The kit's KLayout LVS deck extracts the same device as a dantenna diode with its P side on the substrate.

## Leakage
In the kit's model a dantenna at 3.6 V reverse bias leaks 1.76 nA at 85 C and 0.61 nA at 27 C, almost all of it in the area diode's soft breakdown term, which does not scale with the drawn size (a 0.48 um square diode gave the same current). On a closed switch this current flows from the level shifter's vdd through rhigh and drops about 6 mV at the gate, which moves the cascode by nothing that the figures show. On the schematic at fast_hot, idac_ratio read 1.3035% with the diodes and 1.3028% without them, a difference within the solver's tolerance. With all 15 gates high the diodes draw about 26 nA from vdd at fast_hot, which matters only for a power-down current budget that leaves the code high.

## Check
The antenna testbench (`signoff sim signoff/astmic.toml antenna`) runs the same deck on every drawn block and is held at zero errors by the project's row antenna_errors. On commit 89fc9f9 it printed errors_dda = 0, errors_idac = 0 and errors = 0. The GDS of commit 9414edc, written by that commit's layout/idac.py, gave errors_idac = 30 through the same script.
