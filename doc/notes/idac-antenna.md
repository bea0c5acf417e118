# Antenna protection of the current DAC switch gates

Each of the 15 switch gates of the current DAC (g0 to g14) has an off sg13_hv_nmos beside it (w 1 um, l 0.5 um) whose drain is the gate node and whose gate, source and bulk are on vss. Its drain puts 0.34 um2 of contacted n+ Activ on the gate's net, which the kit's antenna deck counts as a protection diode. The kit's dantenna served first and was replaced, because its model stops ngspice's transient.

## Antenna errors without protection
The kit's antenna deck, run flat on one thread on the drawn current DAC of commit 9414edc,

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/idac.gds \
        --topcell=idac --run_mode=flat --mp=1 --antenna_only --run_dir=RUN_FOLDER

reported 30 errors, 15 of Ant.b_TopMetal1 and 15 of Ant.b_TopMetal2, one of each on every switch gate. The cumulative ratio of metal to gate area was 2,144 to 2,206 against the limit of 200 for a gate without a protection diode. Sign-off runs no antenna rules on a drawn block, so its DRC had passed.

Each switch gate (0.6 x 0.5 um, 0.3 um2) is joined through Metal2 to Metal5 and TopVia1 to the 635 um2 TopMetal1 top plate of its 1 pF slow-edge capacitor. Its only other connection is the gate resistor (rhigh) to t0 to t14, so no diffusion on the gate's net can discharge the plate while TopMetal1 is etched.

## Transient failure of the dantenna
Commit 89fc9f9 placed a dantenna of the kit's default size (0.78 x 0.78 um) beside each gate, which cleared the antenna deck. The clean-clone CI run of commit cd120ad then failed two whole-circuit transient testbenches:

| Testbench | Corner | Message |
|---|---|---|
| system | typical | Timestep too small; time = 1.43782e-05 ... trouble with node d.xdut.xcore.xidac.x197.d1#internal (x197 is the dantenna on g12) |
| dac | fast_hot | Timestep too small; time = 0.000700058 ... trouble with node vvcm#branch |

ngspice's diode model changes region at a reverse bias of 3 n kT/q, which is 0.0783 V at 27 C for the n of 1.009 in the kit's darea model. A gate that rises slowly through its rhigh and 1 pF crosses that point, and the solver stalls there. A probe of the system testbench at 1 ns steps, on a copy of the CI run folder, showed g12 at 0.07831 V at the failing step. Copies of the same run folders ran through with the 15 diodes removed, and with each replaced by an off HV NMOS whose drain is the gate node: the system testbench at typical to 0.3 ms, and the whole dac testbench at fast_hot (900 us, 218 s).

## Fix
The deck's diode layer is every contacted n+ or p+ Activ outside a gate, and a gate counts as protected when such Activ on its net exceeds 0.16 um2. The drain of an off NMOS therefore protects the gate as a dantenna does, and the whole-circuit testbenches below run through with it. The drain is 1.0 x 0.34 um (0.34 um2), twice the deck's threshold. With the protection present the gate is judged against 20,000 (Ant.e).

In the layout the device lies on its side 0.35 um above the switch's gate contact, with its drain row joined to the gate pad on Metal1. A poly contact right of the channel ties its gate to the source row, which runs on Metal1 to the substrate-tie column at TAP_X. That column's Metal1 now reaches past the top switch row. One ThickGateOx region covers each switch and its protection device, because separate regions would be closer than the 0.86 um of TGO.e.

circuits/idac.sp holds the devices as Xprotect0 to Xprotect14. Sign-off's extraction writes each as an sg13_hv_nmos with 0.34 um2 on both sides, and its match compares them. On a copy of commit e0cb11a, `signoff extract signoff/idac.toml idac` failed with Xprotect7 removed from the schematic and with its gate moved onto g7.

## Leakage
The leakage was read from an operating-point run (`ngspice -b`, `op` at 85 C, then `option temp=27` and `op`) of one device at 3.6 V, with the kit's cornerMOShv.lib and cornerDIO.lib at each process:

    Xprotect gm 0 0 0 sg13_hv_nmos w=1u l=0.5u
    Xdiode 0 gd dantenna w=0.78u l=0.78u

| Device at 3.6 V | tt, 85 C | ff, 85 C | ss, 85 C | tt, 27 C |
|---|---|---|---|---|
| off sg13_hv_nmos, w 1 um, l 0.5 um | 2.9 pA | 12.3 pA | 0.73 pA | 0.07 pA |
| dantenna, 0.78 x 0.78 um | 1.76 nA | 1.76 nA | 1.76 nA | 0.61 nA |

The extracted areas (0.34 um2, 2.68 um perimeter) give the same currents as the schematic. With all 15 gates high at fast_hot the protection draws 0.18 nA from vdd through the level shifters, against about 26 nA for the 15 diodes. That is under 1% of the vdd current allowed in power-down (20 nA at fast_hot, in the architecture's Budgets).

## Checks
Run on commit e0cb11a:

| Command | Corner | Result |
|---|---|---|
| `signoff sim signoff/astmic.toml antenna` | typical | errors_dda = 0, errors_idac = 0, errors = 0 |
| `signoff run -j 3 signoff/idac.toml` | all three | SIGNOFF PASS, idac_ratio 1.117% typical, 1.169% slow_cold, 1.301% fast_hot |
| `signoff sim signoff/astmic.toml system --corner typical` | typical | function_typical 19.986 dB, power_top 140.7 uW, current_ratio 0.0890, 254 s |
| `signoff sim signoff/astmic.toml dac --corner fast_hot` | fast_hot | test_bias_ratio 1.370%, 208 s |
| `signoff sim signoff/astmic.toml dac --corner slow_cold` | slow_cold | test_bias_ratio 1.117%, 223 s |
| `signoff sim signoff/astmic.toml system --corner fast_hot` | fast_hot | function 19.993 dB, supply power 154.8 uW, current ratio 0.0895, 258 s |

Every whole-circuit run reached a true operating point (dynamic gmin stepping) and ran to the end with no transient-fallback note. The system testbench at slow_cold, the dac testbench at typical and the other testbenches of the models configuration were not run on this commit. The antenna testbench is held at zero errors by the project's row antenna_errors.
