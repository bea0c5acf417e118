# Transients with the logic cells stop at clock edges

## Failure
The dac, dac_mismatch and system testbenches, which run the synthesised sequencer as sg13g2 cells together with the analog blocks, stopped with "Timestep too small ... trouble with node xdut.xsequencer.*" (or a level-shifter input). With gear and reltol 1e-4, the dac testbench stopped at the 7th to 9th rising clock edge (700 to 900 us) at the typical corner, and the system testbench at 62 us while vdl ramped. With some other settings the dac testbench ran to its end but the test counter miscounted (6 to 4, or 7 to 2), which the ratio error shows as 96% and 280%. The static testbenches (gain, noise, thd, thd_bottom, offset, stability) were not affected.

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

## Cause
The stop and the miscount come within about 1 ns of a clock edge. From the last accepted point the Newton iteration of the cells fails however small the step is made. Which settings get through depends on the corner and on the deck: with steps of at most 0.1 us, a 1 Tohm shunt on every node and 0.1 ns clock edges the dac testbench ran at typical and fast_hot but stopped at slow_cold, and other sets passed one corner and failed another. The same circuit runs with the cells replaced by sources, and the flip-flops' stack nodes drift by leakage while the clock is idle, but the exact mechanism inside the simulator or the kit's PSP models was not found.

## Fix
- The dac and dac_mismatch testbenches no longer clock the counter. They preset it to each code by initial conditions on the four flip-flops (Q and the slave latch node of the kit's dfrbpq cell) and hold the clock low, one run a code. The netlist script names each flip-flop after its Q net (xcount0_reg and so on) so that the testbenches can address it. The currents agree with those of the clocked run that counted correctly to within 0.001% at the typical corner (ratio error 1.187% both ways), and the testbench now runs at all three corners. Counting on the clock is left to the sequencer's logic bench, which is not built yet.
- The system testbench, whose logic changes only at the supply ramp and at seven code steps, runs with vntol 1e-8 and abstol 1e-14, time grids of 0.1 us across the vdl ramp, the reset and each code step, and 0.1 ns code edges. With 2 ns edges it stopped at fast_hot at the 14-to-15 step (30 ms), also with a 1 us largest step, a 1 Tohm shunt or 100 ns edges; with 0.1 ns edges it ran its 47 ms at fast_hot in 191 s.
- The dac measurement compares every code with the ideal 12^(k/15) law, so a miscounted counter can't pass as a small ratio error.
