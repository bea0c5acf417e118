* dda
.subckt dda vdd vss inp inn fbp fbn out ibias itest

* bias master and replica: 12.5 um fingers give an even count of drain strips, so one drawn
* diffusion holds both with a common centroid
Xmaster ibias ibias vdd vdd sg13_hv_pmos w=100u l=5u ng=8 ; 4 uA at top code, moderate inversion for output headroom
Xreplica itest ibias vdd vdd sg13_hv_pmos w=100u l=5u ng=8 ; copy of master, same size for the readout ratio

* tails and output load, the load with the master's 12.5 um fingers
Xtail1 tail1 ibias vdd vdd sg13_hv_pmos w=250u l=5u ng=25 ; 2.5x master
Xtail2 tail2 ibias vdd vdd sg13_hv_pmos w=250u l=5u ng=25 ; 2.5x master
Xload out ibias vdd vdd sg13_hv_pmos w=400u l=5u ng=32 ; 4x master, saturated at 2.63 V out and 3.0 V

* input quad
Xinp x inp tail1 tail1 sg13_hv_pmos w=200u l=5u ng=20 ; 1000 um2 for offset, ic 1.3 at top code
Xfbp mirror fbp tail1 tail1 sg13_hv_pmos w=200u l=5u ng=20 ; same as inp
Xinn mirror inn tail2 tail2 sg13_hv_pmos w=200u l=5u ng=20 ; same as inp
Xfbn x fbn tail2 tail2 sg13_hv_pmos w=200u l=5u ng=20 ; same as inp

* mirror load: each device has its own source, so the drawn row is groups of one device, and 12
* fingers of 12.5 um make it symmetric about its centre
Xmirror mirror mirror msrc vss sg13_hv_nmos w=150u l=10u ng=12 ; longer than the quad for offset and flicker
Xmirrorout x mirror xsrc vss sg13_hv_nmos w=150u l=10u ng=12 ; matches mirror
* source degeneration: (gm + gmb) R near 4 at the top code cuts the mirror's noise current by about 5x;
* 5 um wide and 90.5 um long (452 um2) keeps the resistor's own flicker under the degenerated device's
Xdegen msrc vss vss rhigh w=5u l=90.5u ; 25 kohm, 0.25 V at the top code's 10 uA
Xdegenout xsrc vss vss rhigh w=5u l=90.5u ; matches Xdegen

* second stage
Xdrive out x vss vss sg13_hv_nmos w=48u l=2u ng=6 ; same current density as mirror, sets x at mirror vgs
Xnull x zgate xc vss sg13_hv_nmos w=8u l=4u ng=1 ; triode, about 3/gm of drive
Xcc1 xc out cap_cmim w=50u l=100u ; with Xcc2 15 pF, crossover near 0.8 MHz at top code
Xcc2 xc out cap_cmim w=50u l=100u ; half of Cc, a MIM is limited to 5625 um2

* nulling bias
* The series resistor of the Miller branch is a triode device whose gate sits one diode drop
* above a copy of the drive gate voltage. Its resistance then follows 1/gm of the drive from
* code to code, which keeps the compensation zero in the left half plane as the bias scales.
Xnullsource zgate ibias vdd vdd sg13_hv_pmos w=50u l=5u ng=5 ; 0.5x master
Xnulltop zgate zgate zsource vss sg13_hv_nmos w=2u l=4u ng=1 ; sets null vgs, quarter of null w/l
Xnullbottom zsource zsource vss vss sg13_hv_nmos w=6u l=2u ng=1 ; same current density as drive

.ends dda
