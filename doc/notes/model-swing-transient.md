# Model swing from a DC sweep into the rails

## Failure
The first model bench took the output swing from a DC sweep of the closed-loop DDA (input from -0.25 to 0.25 V at codes 0 and 15, typical corner). Wherever the output neared a rail, Newton, gmin stepping and source stepping failed at a sweep point, and ngspice took a 10 us start-up transient as that point's solution without an error. One deck at two codes took 4 min 45 s, and its clipped points were no DC solutions.

## Cause
The DDA has more than 90 dB of open-loop gain. Near a rail its output stage leaves saturation, and a 2 mV step at the input then moves its internal nodes far from the last point's solution, where Newton can't start. The node that stops the solve was not looked for, because the swing needs no DC sweep.

## Fix
The swing is taken from a transient instead. A 50 Hz sine of 0.25 V peak drives the closed loop through both rails at codes 0 and 15, far below either code's bandwidth, and the lowest and highest output give the distances from vss and vdd. The run's operating point is at mid-rail, where the DC solve converges. The model bench fails any ngspice log with a transient operating point, so a fallback can't enter a fit again.
