# Model swing from a DC sweep into the rails

## Failure
The first model bench took the output swing from a DC sweep of the closed-loop DDA (input from -0.25 to 0.25 V at codes 0 and 15, typical corner). Wherever the output neared a rail, Newton, gmin stepping and source stepping failed at a sweep point, and ngspice took a 10 us start-up transient as that point's solution without an error. One deck at two codes took 4 min 45 s, and its clipped points were no DC solutions.

## Cause
The loop has more than 90 dB of gain, so a step of 2 mV at the input moves the wanted output by 20 mV while the DDA's internal nodes swing from rail to rail in saturation. The DC sweep then starts each point far from the solution.

## Fix
The swing is taken from a transient instead. A 50 Hz sine of 0.25 V peak drives the closed loop through both rails at codes 0 and 15, far below either code's bandwidth, and the lowest and highest output give the distances from vss and vdd. The run's operating point is at mid-rail, where the DC solve converges. The model bench fails any ngspice log with a transient operating point, so a fallback can't enter a fit again.
