# DDA margin lost to the Miller zero

## Failure
The first DDA had plain Miller compensation with a 15 pF Cc. In a block testbench run outside the repository (the DDA alone with rhigh feedback and an ideal bias sink, typical corner, top code), the loop's phase margin was 53.8 deg with 5 pF on out and 44.6 deg with 15 pF, below the specification's 45 deg.

## Cause
The right-half-plane zero gm2/Cc of the second stage sat near 2.2 MHz, and cost about 18 deg at the 0.7 MHz crossover. A fixed nulling resistor can't be used, because the zero would move against the poles as the bias scales 12:1 with the code.

## Fix
A triode NMOS (8/4 um) is placed in series with Cc. Its gate sits one diode drop above a copy of the drive transistor's gate voltage, biased from a half-size mirror of the master current, so its resistance is about 3/gm2 at every code and the zero stays in the left half plane. The block testbench then gave 85 to 109 deg over codes 0, 7 and 15 at the three corners, with both loads.
