# System testbench runs past sign-off's time-out at slow_cold

## Failure
The clean-clone CI run of commit 6329a17 (8 cores, 2026-12-24) ended SIGNOFF FAIL on one item: the system testbench at slow_cold, which sign-off stopped at its 30-minute ngspice time-out. Every other item of the four configurations passed. Run alone on the same machine, with a copy of the configuration that set patience = 3, the testbench took 43 min 31 s at slow_cold and gave the figures of the run before (function 19.966 dB). The same testbench had taken 1,434 s at slow_cold in the CI run of commit 7b77848 on a faster machine, and 1,285 s at typical here.

## Cause
Each time grid of the testbench is a pulse source whose corners are breakpoints, meant to hold ngspice's step to 0.1 us over the supply ramps, the reset and each code step. After every breakpoint ngspice cuts its next step to a tenth of the smaller of the last step and the interval to the next breakpoint, and takes the integration order down to one. With corners every 0.1 us it took four steps in each interval, 44 time points a microsecond, with no step above 0.053 us. At typical the run held 14,390 time points, 6,404 of them in its first millisecond (the 130 us of power-up, the reset and the first code step) and about 400 around each later code step, where 0.1 ns code edges add some 230 steps of about 10 ps. The grids alone gave about 7,800 of the points. In a 1.2 ms run at typical (with the 0.5 us grid below), the matrix load, which evaluates the kit's PSP transistors, took 68% of the time and the factorisation 20%, with 10,619 circuit equations.

## What was run
`signoff sim` on a copy of the configuration that adds variants of the testbench, one ngspice thread each, with up to seven runs sharing the 8-core machine, 2026-12-24. The grid's spacing was changed in all 13 grids at once.

| Grid spacing | Stop time | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 0.1 us (as before) | 1.2 ms | not run | runs, 6,430 points, 1,013 s | not run |
| 0.25 us | 1.2 ms | runs, 267 s | runs, 3,139 points, 565 s | runs, 252 s |
| 0.5 us | 1.2 ms | runs, 2,052 points, 220 s | runs, 2,065 points, 441 s | runs, 195 s |
| 1 us | 1.2 ms | not run | stops at 67.6 us, "trouble with node xdut.xsequencer.x_100_.net14" | not run |
| 0.5 us | 69 ms | runs, 8,566 points, 843 s | runs, 8,628 points, 1,746 s | runs, 8,365 points, 819 s |
| 0.25 us | 69 ms | not run | stopped by the 30-minute time-out | not run |

The 0.5 us runs over the whole 69 ms give the figures of the 0.1 us testbench (the 6329a17 CI run at typical and fast_hot, the run alone at slow_cold) to within the step control's noise: function 19.983, 19.966 and 19.993 dB, power 140.77, 127.61 and 154.81 uW, the click of 15 to 0 12.72, 6.06 and 19.51 mV (typical, slow_cold, fast_hot). The largest changes were in the tone's move on the 14-to-15 step, a fit of a few millivolts: 4.20 against 4.10 mV at typical and 2.26 against 2.17 mV at fast_hot. With the KLU solver (option klu) the 1.2 ms testbench with the 0.5 us grid stopped at 14.9 us at typical, at the same node. A largest step of 40 us in place of 20 us was started and stopped unfinished, since it would halve the output's sampling in the audio band.

## Fix
The grids break every 0.5 us, over the same spans as before. ngspice's steps there are 0.05 to 0.26 us, about 9 time points a microsecond. The testbench now takes about 8,600 points in place of 14,400 at each corner. Its slow_cold run still took 1,746 s with other runs sharing the machine, so the system testbench in the sign-off configuration sets its time-out to 60 minutes in place of the 30-minute default.

In the clean-clone CI run of commit 8c64530 (8 cores, 2026-12-24) the testbench took 799 s at typical, 1,862 s at slow_cold and 771 s at fast_hot, with the same figures as the runs above, and all four configurations ended SIGNOFF PASS. The slow_cold run went past the 30-minute default there.
