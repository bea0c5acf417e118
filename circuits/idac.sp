* idac
.subckt idac vss iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14

* A unit is four 0.3 x 10 um fingers in series, 40 um of channel biased about 0.28 V above threshold, so the
* unit current mismatch stays near 2% sigma. Every finger is 0.3 um wide to keep narrow-width effects equal.

* reference diode
Xrefa iref iref ref1 vss sg13_hv_nmos w=3.6u l=10u ng=12 ; 12 units at 0.25 uA
Xrefb ref1 iref ref2 vss sg13_hv_nmos w=3.6u l=10u ng=12 ; same 12 units in series
Xrefc ref2 iref ref3 vss sg13_hv_nmos w=3.6u l=10u ng=12 ; same 12 units in series
Xrefd ref3 iref vss vss sg13_hv_nmos w=3.6u l=10u ng=12 ; same 12 units in series

* base segment
Xbasea ibias iref base1 vss sg13_hv_nmos w=4.8u l=10u ng=16 ; 16 units, always on
Xbaseb base1 iref base2 vss sg13_hv_nmos w=4.8u l=10u ng=16 ; same 16 units in series
Xbasec base2 iref base3 vss sg13_hv_nmos w=4.8u l=10u ng=16 ; same 16 units in series
Xbased base3 iref vss vss sg13_hv_nmos w=4.8u l=10u ng=16 ; same 16 units in series

* switched segments
* Each switch gate charges through 3.2 Mohm into 1 pF, so an idle drain rises with the gate over several
* microseconds instead of sharing its charge with ibias at once. Idle drains sit at vss, because holding them
* near ibias would need a supply pin or a path that burns the idle current.
Xgate0 t0 g0 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow0 g0 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch0 ibias g0 d0 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit0_a d0 iref unit0_1 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; 3 units
Xunit0_b unit0_1 iref unit0_2 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series
Xunit0_c unit0_2 iref unit0_3 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series
Xunit0_d unit0_3 iref vss vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series

Xgate1 t1 g1 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow1 g1 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch1 ibias g1 d1 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit1_a d1 iref unit1_1 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; 3 units
Xunit1_b unit1_1 iref unit1_2 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series
Xunit1_c unit1_2 iref unit1_3 vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series
Xunit1_d unit1_3 iref vss vss sg13_hv_nmos w=0.9u l=10u ng=3 ; same 3 units in series

Xgate2 t2 g2 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow2 g2 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch2 ibias g2 d2 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit2_a d2 iref unit2_1 vss sg13_hv_nmos w=1.2u l=10u ng=4 ; 4 units
Xunit2_b unit2_1 iref unit2_2 vss sg13_hv_nmos w=1.2u l=10u ng=4 ; same 4 units in series
Xunit2_c unit2_2 iref unit2_3 vss sg13_hv_nmos w=1.2u l=10u ng=4 ; same 4 units in series
Xunit2_d unit2_3 iref vss vss sg13_hv_nmos w=1.2u l=10u ng=4 ; same 4 units in series

Xgate3 t3 g3 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow3 g3 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch3 ibias g3 d3 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit3_a d3 iref unit3_1 vss sg13_hv_nmos w=1.5u l=10u ng=5 ; 5 units
Xunit3_b unit3_1 iref unit3_2 vss sg13_hv_nmos w=1.5u l=10u ng=5 ; same 5 units in series
Xunit3_c unit3_2 iref unit3_3 vss sg13_hv_nmos w=1.5u l=10u ng=5 ; same 5 units in series
Xunit3_d unit3_3 iref vss vss sg13_hv_nmos w=1.5u l=10u ng=5 ; same 5 units in series

Xgate4 t4 g4 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow4 g4 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch4 ibias g4 d4 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit4_a d4 iref unit4_1 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; 6 units
Xunit4_b unit4_1 iref unit4_2 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series
Xunit4_c unit4_2 iref unit4_3 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series
Xunit4_d unit4_3 iref vss vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series

Xgate5 t5 g5 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow5 g5 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch5 ibias g5 d5 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit5_a d5 iref unit5_1 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; 6 units
Xunit5_b unit5_1 iref unit5_2 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series
Xunit5_c unit5_2 iref unit5_3 vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series
Xunit5_d unit5_3 iref vss vss sg13_hv_nmos w=1.8u l=10u ng=6 ; same 6 units in series

Xgate6 t6 g6 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow6 g6 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch6 ibias g6 d6 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit6_a d6 iref unit6_1 vss sg13_hv_nmos w=2.4u l=10u ng=8 ; 8 units
Xunit6_b unit6_1 iref unit6_2 vss sg13_hv_nmos w=2.4u l=10u ng=8 ; same 8 units in series
Xunit6_c unit6_2 iref unit6_3 vss sg13_hv_nmos w=2.4u l=10u ng=8 ; same 8 units in series
Xunit6_d unit6_3 iref vss vss sg13_hv_nmos w=2.4u l=10u ng=8 ; same 8 units in series

Xgate7 t7 g7 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow7 g7 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch7 ibias g7 d7 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit7_a d7 iref unit7_1 vss sg13_hv_nmos w=2.7u l=10u ng=9 ; 9 units
Xunit7_b unit7_1 iref unit7_2 vss sg13_hv_nmos w=2.7u l=10u ng=9 ; same 9 units in series
Xunit7_c unit7_2 iref unit7_3 vss sg13_hv_nmos w=2.7u l=10u ng=9 ; same 9 units in series
Xunit7_d unit7_3 iref vss vss sg13_hv_nmos w=2.7u l=10u ng=9 ; same 9 units in series

Xgate8 t8 g8 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow8 g8 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch8 ibias g8 d8 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit8_a d8 iref unit8_1 vss sg13_hv_nmos w=3.3u l=10u ng=11 ; 11 units
Xunit8_b unit8_1 iref unit8_2 vss sg13_hv_nmos w=3.3u l=10u ng=11 ; same 11 units in series
Xunit8_c unit8_2 iref unit8_3 vss sg13_hv_nmos w=3.3u l=10u ng=11 ; same 11 units in series
Xunit8_d unit8_3 iref vss vss sg13_hv_nmos w=3.3u l=10u ng=11 ; same 11 units in series

Xgate9 t9 g9 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow9 g9 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch9 ibias g9 d9 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit9_a d9 iref unit9_1 vss sg13_hv_nmos w=3.9u l=10u ng=13 ; 13 units
Xunit9_b unit9_1 iref unit9_2 vss sg13_hv_nmos w=3.9u l=10u ng=13 ; same 13 units in series
Xunit9_c unit9_2 iref unit9_3 vss sg13_hv_nmos w=3.9u l=10u ng=13 ; same 13 units in series
Xunit9_d unit9_3 iref vss vss sg13_hv_nmos w=3.9u l=10u ng=13 ; same 13 units in series

Xgate10 t10 g10 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow10 g10 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch10 ibias g10 d10 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit10_a d10 iref unit10_1 vss sg13_hv_nmos w=4.5u l=10u ng=15 ; 15 units
Xunit10_b unit10_1 iref unit10_2 vss sg13_hv_nmos w=4.5u l=10u ng=15 ; same 15 units in series
Xunit10_c unit10_2 iref unit10_3 vss sg13_hv_nmos w=4.5u l=10u ng=15 ; same 15 units in series
Xunit10_d unit10_3 iref vss vss sg13_hv_nmos w=4.5u l=10u ng=15 ; same 15 units in series

Xgate11 t11 g11 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow11 g11 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch11 ibias g11 d11 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit11_a d11 iref unit11_1 vss sg13_hv_nmos w=5.4u l=10u ng=18 ; 18 units
Xunit11_b unit11_1 iref unit11_2 vss sg13_hv_nmos w=5.4u l=10u ng=18 ; same 18 units in series
Xunit11_c unit11_2 iref unit11_3 vss sg13_hv_nmos w=5.4u l=10u ng=18 ; same 18 units in series
Xunit11_d unit11_3 iref vss vss sg13_hv_nmos w=5.4u l=10u ng=18 ; same 18 units in series

Xgate12 t12 g12 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow12 g12 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch12 ibias g12 d12 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit12_a d12 iref unit12_1 vss sg13_hv_nmos w=6.3u l=10u ng=21 ; 21 units
Xunit12_b unit12_1 iref unit12_2 vss sg13_hv_nmos w=6.3u l=10u ng=21 ; same 21 units in series
Xunit12_c unit12_2 iref unit12_3 vss sg13_hv_nmos w=6.3u l=10u ng=21 ; same 21 units in series
Xunit12_d unit12_3 iref vss vss sg13_hv_nmos w=6.3u l=10u ng=21 ; same 21 units in series

Xgate13 t13 g13 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow13 g13 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch13 ibias g13 d13 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit13_a d13 iref unit13_1 vss sg13_hv_nmos w=7.5u l=10u ng=25 ; 25 units
Xunit13_b unit13_1 iref unit13_2 vss sg13_hv_nmos w=7.5u l=10u ng=25 ; same 25 units in series
Xunit13_c unit13_2 iref unit13_3 vss sg13_hv_nmos w=7.5u l=10u ng=25 ; same 25 units in series
Xunit13_d unit13_3 iref vss vss sg13_hv_nmos w=7.5u l=10u ng=25 ; same 25 units in series

Xgate14 t14 g14 vss rhigh w=0.5u l=98u b=9 ; 3.2 Mohm, gate edge near 7 us
Xslow14 g14 vss cap_cmim w=25.8u l=25.8u ; 1 pF
Xswitch14 ibias g14 d14 vss sg13_hv_nmos w=0.6u l=0.5u ; cascode when closed, pA leakage open
Xunit14_a d14 iref unit14_1 vss sg13_hv_nmos w=8.7u l=10u ng=29 ; 29 units
Xunit14_b unit14_1 iref unit14_2 vss sg13_hv_nmos w=8.7u l=10u ng=29 ; same 29 units in series
Xunit14_c unit14_2 iref unit14_3 vss sg13_hv_nmos w=8.7u l=10u ng=29 ; same 29 units in series
Xunit14_d unit14_3 iref vss vss sg13_hv_nmos w=8.7u l=10u ng=29 ; same 29 units in series

* wire loads
XCwire_ibias ibias vss cparasitic c=40f
XCwire_iref iref vss cparasitic c=60f
.ends idac
