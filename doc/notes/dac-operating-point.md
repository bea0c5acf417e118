# dac testbench: no operating point at slow_cold

## Failure
In the clean-clone CI run of commit bd3d0a5, the dac testbench at slow_cold gave no value for test_bias_ratio. ngspice's operating point failed dynamic gmin stepping and source stepping, and the transient fallback then stopped with "Timestep too small; initial timepoint: trouble with node xdut.xsequencer.x_100_.net14". The testbench ran at typical and fast_hot, and every other testbench ran at all three corners.

## What was run
Copies of the deck that sign-off generated for dac at slow_cold, with the transient replaced by `op`, one ngspice thread each, on 2026-12-25:

| Copy | Operating point |
|---|---|
| as generated (itl1 100, the default) | dynamic gmin stepping, true gmin stepping and source stepping fail |
| itl1 200, 300, 500 or 1000 | dynamic gmin stepping completes |
| gminsteps 100 (spice3 gmin stepping) | gmin stepping and source stepping fail |
| srcsteps 100 | gmin stepping fails |
| itl1 500, gminsteps 100 and srcsteps 100 | spice3 gmin stepping and source stepping fail |
| the current DAC extracted from the layout of commit 93a511e, the switch supply from bd3d0a5 | dynamic gmin stepping completes with itl1 100 |
| the current DAC from bd3d0a5, the switch supply from 93a511e | fails as generated |
| both from 93a511e | dynamic gmin stepping completes with itl1 100 |

## Cause
ngspice's dynamic gmin stepping takes gmin down step by step, each step with a Newton solve of its own. Then it solves once more with gmin removed, in at most itl1 iterations, 100 by default. In the generated deck every step succeeded (the log has no failed step) and that last solve failed. At slow_cold it needs more than 100 iterations with the current DAC's tie rows in place (note on the current DAC's substrate ties), and fewer than 200. With the earlier layout, it needed fewer than 100. The tie rows change no DC path: they add 8 dummy rows with their gates on iref and a little wiring capacitance. The extra iterations come from the Newton path, not from a new circuit state. The node that the fallback names is the o21ai stack node that the note on sequencer transients describes, which is held only by leakage.

## Fix
The dac testbench sets itl1 to 500. The operating point is then found by dynamic gmin stepping and ends in a Newton solve with gmin removed, so it is a true DC solution and not the transient fallback. The first solve and that last one are the only ones that the setting touches. An operating point that converged within 100 iterations is the same with 500.
