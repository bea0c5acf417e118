* idac
.subckt idac vss iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14

* A unit is one 0.3 x 40 um device biased about 0.28 V above threshold, so the unit current mismatch
* stays near 2% sigma. Every unit is drawn as its own device in one array, so a segment is the
* parallel fingers of one device here.

* reference diode
Xreference iref iref vss vss sg13_hv_nmos w=3.6u l=40u ng=12 ; 12 units at 0.25 uA

* array dummies
Xdummy vss iref vss vss sg13_hv_nmos w=3.9u l=40u ng=13 ; two end rows each side, the centre row and a row each side of the four inner tie rows, on the shared gate

* base segment
Xbase ibias iref vss vss sg13_hv_nmos w=4.8u l=40u ng=16 ; 16 units, always on

* switched segments
* Each switch gate charges through 3.2 Mohm into 1 pF, so an idle drain rises with the gate over several
* microseconds instead of sharing its charge with ibias at once. Idle drains sit at vss, because holding them
* near ibias would need a supply pin or a path that burns the idle current.
* A protection device's drain puts 0.34 um2 of contacted n+ on its gate, above the 0.16 um2 that the antenna deck
* counts as a diode. Off, it leaks 12 pA at 3.6 V and 85 C (fast corner), where a dantenna leaks 1.8 nA.
Xgate0 t0 g0 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow0 g0 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch0 ibias g0 d0 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect0 g0 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit0 d0 iref vss vss sg13_hv_nmos w=0.9u l=40u ng=3 ; 3 units

Xgate1 t1 g1 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow1 g1 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch1 ibias g1 d1 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect1 g1 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit1 d1 iref vss vss sg13_hv_nmos w=0.9u l=40u ng=3 ; 3 units

Xgate2 t2 g2 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow2 g2 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch2 ibias g2 d2 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect2 g2 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit2 d2 iref vss vss sg13_hv_nmos w=1.2u l=40u ng=4 ; 4 units

Xgate3 t3 g3 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow3 g3 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch3 ibias g3 d3 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect3 g3 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit3 d3 iref vss vss sg13_hv_nmos w=1.5u l=40u ng=5 ; 5 units

Xgate4 t4 g4 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow4 g4 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch4 ibias g4 d4 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect4 g4 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit4 d4 iref vss vss sg13_hv_nmos w=1.8u l=40u ng=6 ; 6 units

Xgate5 t5 g5 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow5 g5 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch5 ibias g5 d5 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect5 g5 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit5 d5 iref vss vss sg13_hv_nmos w=1.8u l=40u ng=6 ; 6 units

Xgate6 t6 g6 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow6 g6 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch6 ibias g6 d6 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect6 g6 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit6 d6 iref vss vss sg13_hv_nmos w=2.4u l=40u ng=8 ; 8 units

Xgate7 t7 g7 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow7 g7 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch7 ibias g7 d7 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect7 g7 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit7 d7 iref vss vss sg13_hv_nmos w=2.7u l=40u ng=9 ; 9 units

Xgate8 t8 g8 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow8 g8 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch8 ibias g8 d8 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect8 g8 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit8 d8 iref vss vss sg13_hv_nmos w=3.3u l=40u ng=11 ; 11 units

Xgate9 t9 g9 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow9 g9 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch9 ibias g9 d9 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect9 g9 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit9 d9 iref vss vss sg13_hv_nmos w=3.9u l=40u ng=13 ; 13 units

Xgate10 t10 g10 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow10 g10 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch10 ibias g10 d10 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect10 g10 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit10 d10 iref vss vss sg13_hv_nmos w=4.5u l=40u ng=15 ; 15 units

Xgate11 t11 g11 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow11 g11 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch11 ibias g11 d11 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect11 g11 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit11 d11 iref vss vss sg13_hv_nmos w=5.4u l=40u ng=18 ; 18 units

Xgate12 t12 g12 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow12 g12 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch12 ibias g12 d12 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect12 g12 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit12 d12 iref vss vss sg13_hv_nmos w=6.3u l=40u ng=21 ; 21 units

Xgate13 t13 g13 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow13 g13 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch13 ibias g13 d13 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect13 g13 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit13 d13 iref vss vss sg13_hv_nmos w=7.5u l=40u ng=25 ; 25 units

Xgate14 t14 g14 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow14 g14 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch14 ibias g14 d14 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xprotect14 g14 vss vss vss sg13_hv_nmos w=1u l=0.5u ; off, the gate's antenna protection; a MOS drain, since the dantenna model stalls transients at 3 n kT/q reverse
Xunit14 d14 iref vss vss sg13_hv_nmos w=8.7u l=40u ng=29 ; 29 units

.ends idac
