# Transients with the logic cells stop at clock edges

## Failure
The dac, dac_mismatch and system testbenches, which run the synthesised sequencer as sg13g2 cells together with the analog blocks, stopped with "Timestep too small ... trouble with node xdut.xsequencer.*" (or a level-shifter input). With gear and reltol 1e-4, the dac testbench stopped at the 7th to 9th rising clock edge (700 to 900 us) at the typical corner, and the system testbench at 62 us while vdl ramped. With some other settings the dac testbench ran to its end but the test counter miscounted (6 to 4, or 7 to 2), which the ratio error shows as 96% and 280%. The static testbenches (gain, noise, thd, thd_bottom, offset, stability) were not affected.

A periodic pulse clock adds a second fault. ngspice can lose the breakpoint at the end of a rising edge to rounding (seen at 550 us and 850 us of a 100 us period), so the whole edge is taken in one step and the flip-flops miscount (5 to 3). With a PWL clock that lists every corner of every edge, the clocked dac testbench counted correctly at typical and fast_hot, but still stopped at slow_cold, at 700 us on a falling edge.

## What was run
Copies of the testbench decks at the typical corner, one ngspice thread each, on 2026-12-22:

| Change to the dac deck | Result |
|---|---|
| sequencer alone, 2 ns clock edges, reltol 1e-4 | runs to 1.1 ms |
| sequencer, level shifters, current DAC, test mux and DDA | runs to 1.1 ms |
| the same with the feedback network | stops at 800 us |
| feedback network with its switch gates tied off, or tied closed from the start | runs |
| feedback network driven, sequencer replaced by voltage sources on a0 to a16 | runs |
| feedback-network rhigh replaced by plain resistors, or RS switches as one 9-finger device | stops |
| gear or trap; reltol 1e-3 to 1e-5; vntol 1e-9 to 1e-5; abstol 1e-15 to 1e-9; chgtol, trtol, itl4, gmin, rshunt, KLU; clock edges 0.1 ns to 200 ns; all with a 2 us largest step | each stops between 100 us and 900 us, or miscounts |
| sequencer alone, 0.1 ns clock edges, vntol 1e-8, abstol 1e-14 | stops at 700 us |
| whole dac deck, vntol 1e-8, abstol 1e-14, largest step 0.1 us | runs, counts 0 to 15, ratio error 1.19% |
| whole system deck, vntol 1e-8, abstol 1e-14, largest step 20 us | runs its 47 ms at typical in 160 s; stops at 63 us at slow_cold and at 30 ms at fast_hot |
| whole dac deck with the PWL clock, gear | counts 0 to 15 and back to 0 at typical (162 s) and fast_hot (136 s), stops at 700 us at slow_cold |
| the same with trap | runs at slow_cold and fast_hot, stops at typical |
| the same with gear and maxord 1 | runs at slow_cold only |

The clocked dac testbench was then run at slow_cold, one run at a time, with `signoff sim signoff/astmic.toml dac --corner slow_cold` on 2026-12-23. Its clock is a PWL source with 2 ns edges and a 50 us period, reset is released at 10 us and 16 rising edges follow from 50 us. The options were gear, reltol 1e-4, vntol 1e-8 and abstol 1e-14, with a largest step of 0.1 us, and one setting was changed at each attempt:

| Attempt | Setting changed | Result |
|---|---|---|
| 1 | none | stops at 400.001 us, half-way up the 8th rising edge (count 7 to 8), at a step of 1.25e-19 s, "trouble with node xdut.xsequencer.x_100_.net14" |
| 2 | itl4 100 (10 by default) | stops at the same time and node |
| 3 | cshunt 1 fF (a capacitor from every node to ground, 896 of them) | runs, counts 1 to 15 and back to 0, ratio error 1.138% in 248 s |

## Cause
The node named in attempts 1 and 2 is the stack node between the two series pmos of an o21ai gate in the ones count of the code. Its inputs do not change in test mode, and both devices are off, so the node is held only by leakage (1.052 V at the operating point against a vdl of 1.08 V) and by the junction and overlap charge of the PSP model. Since 100 Newton iterations a step did no better than 10, the iteration does not converge slowly at the edge but fails outright, however small the step. A linear 1 fF capacitor on every node let the run through at all three corners. The exact mechanism inside the simulator or the kit's PSP models was not found.

The stop is not confined to the cells. With the sequencer run as its Yosys netlist in Icarus under d_cosim (bridged at vdl/2, 0.15 ns edges into the level shifters) and no cshunt, the dac testbench stopped at typical at 800.003 us, where the counter wraps from 15 to 0 and all 15 thermometer lines fall together, with "trouble with node xdut.xshift.xbit0.xb". With cshunt of 1 fF added, the same run went through in 91 s and read the same current at every code as the transistor-level counter (ratio error 1.185%).

## Fix
The dac testbench clocks the counter. Its clock is written by benches/tester_clock.py into benches/tester_clock.sp, which lists every corner of every edge. The deck adds cshunt of 5 fF to the options above (1 fF was enough at the sign-off corners, see below for the crossings) and takes a largest step of 0.5 us, which runs about a third faster than 0.1 us and moves no ratio error by more than 0.001%. It also sets itl1 to 500, which its operating point needs at slow_cold (design note on the dac testbench's operating point). Each code is read over the last 40% of its time, 30 us to 49.5 us after its rising edge, and the run goes on for 100 us after the 16th edge so that code 0, which follows the largest step (15 to 0), has settled as well. In each of these windows the thermometer code on a0 to a14 must equal the expected count, so a miscount fails the run rather than passing as a ratio error. The measurement compares every code with the ideal 12^(k/15) law.

| Corner | Ratio error, clocked | Ratio error, preset | Run time, clocked |
|---|---|---|---|
| typical | 1.185% | 1.187% | 3 min 1 s |
| slow_cold | 1.138% | 1.14% | 3 min 8 s |
| fast_hot | 1.372% | 1.37% | 2 min 55 s |

The clocked currents agree with those of the preset at every code to within 0.01% at the typical corner. The preset figures at slow_cold and fast_hot are those of the last full sign-off run, and the typical one was run again beside the clocked one. The run times were taken with other simulations sharing the machine.

The dac_mismatch testbench keeps the preset of the counter by initial conditions on its four flip-flops (Q and the slave latch node of the kit's dfrbpq cell), with the clock held low, in two 60 us runs a sample (codes 0 and 15). A clocked run takes about three minutes a sample, and the row has 20 samples.

The system testbench, whose logic changes only at the supply ramp and at seven code steps, runs with vntol 1e-8 and abstol 1e-14, time grids across the supply ramps, the reset and each code step (breakpoints 0.5 us apart, design note on the system testbench's run time), and 0.1 ns code edges. With 2 ns edges it stopped at fast_hot at the 14-to-15 step (30 ms), also with a 1 us largest step, a 1 Tohm shunt or 100 ns edges; with 0.1 ns edges it ran its 47 ms at fast_hot in 191 s.

## At the crossings
With 1 fF the same testbench stopped again at the three cold crossings of the operating ranges (ss at 3.6 V, ff at 3.6 V, and ss against fast passives, all at -20 C), on clock edges at stack nodes of the sequencer's cells, while it ran at the three hot ones. A 1 Tohm rshunt on top of the 1 fF let one of the three through. A cshunt of 5 fF let all three through, and moved the ratio error at the sign-off corners by at most 0.0004%, so the testbench now carries 5 fF. The crossings record gives the runs.
