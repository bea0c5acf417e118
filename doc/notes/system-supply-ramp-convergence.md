# System testbench stops during the vdd ramp at slow_cold

## Failure
With the DDA's mirror degenerated and the DDA redrawn, the clean-clone CI run of commit d60757f stopped the system testbench at slow_cold at 19.7 us with "Timestep too small ... trouble with node xdut.xsequencer.x_100_.net14". The typical and fast_hot runs went through. At that time vdd is about 1.2 V on its 50 us ramp and vdl is still 0, so the sequencer is unpowered. The named node is the stack node of an o21ai gate that the design note on sequencer transients already traces.

## What was run
`signoff sim signoff/astmic.toml system --corner slow_cold`, one run at a time, changing one thing at each attempt:

| Attempt | Change to the testbench | Result |
|---|---|---|
| 1 | cshunt of 5 fF, as in the dac testbench | stops at 17.9 us at the same node |
| 2 | the 0.1 us time grid, which began at 50 us, starts at 0 and so covers the vdd ramp as well | runs its 69 ms in 24 min 25 s, function 19.966 dB |

With attempt 2 the testbench also ran at typical and fast_hot (function 19.983 dB and 19.993 dB) in copies of the tree at the same commit.

## Cause
Before attempt 2 the largest step of 20 us let ngspice cross most of the vdd ramp in one or two steps, while the unpowered cells' stack nodes are held only by leakage and the PSP model's junction charge. The changed circuit moved the steps that ngspice took there, and one of them landed where the Newton iteration fails at that node for any step size. The capacitor of attempt 1 did not change that.

## Fix
The time grid covers the whole power-up, from 0 to 130 us. Its breakpoints are now 0.5 us apart (design note on the system testbench's run time).
