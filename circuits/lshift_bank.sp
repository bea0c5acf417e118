* lshift_bank
.subckt lshift_bank vdd vdl vss a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16

* code bits
xbit0 vdd vdl vss a0 t0 tb0 lshift
xbit1 vdd vdl vss a1 t1 tb1 lshift
xbit2 vdd vdl vss a2 t2 tb2 lshift
xbit3 vdd vdl vss a3 t3 tb3 lshift
xbit4 vdd vdl vss a4 t4 tb4 lshift
xbit5 vdd vdl vss a5 t5 tb5 lshift
xbit6 vdd vdl vss a6 t6 tb6 lshift
xbit7 vdd vdl vss a7 t7 tb7 lshift
xbit8 vdd vdl vss a8 t8 tb8 lshift
xbit9 vdd vdl vss a9 t9 tb9 lshift
xbit10 vdd vdl vss a10 t10 tb10 lshift
xbit11 vdd vdl vss a11 t11 tb11 lshift
xbit12 vdd vdl vss a12 t12 tb12 lshift
xbit13 vdd vdl vss a13 t13 tb13 lshift
xbit14 vdd vdl vss a14 t14 tb14 lshift

* test selects
xbit15 vdd vdl vss a15 t15 tb15 lshift
xbit16 vdd vdl vss a16 t16 tb16 lshift

* wire loads
XCwire_a0 a0 vss cparasitic c=20f ; short run from the sequencer
XCwire_a1 a1 vss cparasitic c=20f ; short run from the sequencer
XCwire_a2 a2 vss cparasitic c=20f ; short run from the sequencer
XCwire_a3 a3 vss cparasitic c=20f ; short run from the sequencer
XCwire_a4 a4 vss cparasitic c=20f ; short run from the sequencer
XCwire_a5 a5 vss cparasitic c=20f ; short run from the sequencer
XCwire_a6 a6 vss cparasitic c=20f ; short run from the sequencer
XCwire_a7 a7 vss cparasitic c=20f ; short run from the sequencer
XCwire_a8 a8 vss cparasitic c=20f ; short run from the sequencer
XCwire_a9 a9 vss cparasitic c=20f ; short run from the sequencer
XCwire_a10 a10 vss cparasitic c=20f ; short run from the sequencer
XCwire_a11 a11 vss cparasitic c=20f ; short run from the sequencer
XCwire_a12 a12 vss cparasitic c=20f ; short run from the sequencer
XCwire_a13 a13 vss cparasitic c=20f ; short run from the sequencer
XCwire_a14 a14 vss cparasitic c=20f ; short run from the sequencer
XCwire_a15 a15 vss cparasitic c=20f ; short run from the sequencer
XCwire_a16 a16 vss cparasitic c=20f ; short run from the sequencer
XCwire_t0 t0 vss cparasitic c=50f ; run across to both dacs
XCwire_tb0 tb0 vss cparasitic c=50f ; run across to both dacs
XCwire_t1 t1 vss cparasitic c=50f ; run across to both dacs
XCwire_tb1 tb1 vss cparasitic c=50f ; run across to both dacs
XCwire_t2 t2 vss cparasitic c=50f ; run across to both dacs
XCwire_tb2 tb2 vss cparasitic c=50f ; run across to both dacs
XCwire_t3 t3 vss cparasitic c=50f ; run across to both dacs
XCwire_tb3 tb3 vss cparasitic c=50f ; run across to both dacs
XCwire_t4 t4 vss cparasitic c=50f ; run across to both dacs
XCwire_tb4 tb4 vss cparasitic c=50f ; run across to both dacs
XCwire_t5 t5 vss cparasitic c=50f ; run across to both dacs
XCwire_tb5 tb5 vss cparasitic c=50f ; run across to both dacs
XCwire_t6 t6 vss cparasitic c=50f ; run across to both dacs
XCwire_tb6 tb6 vss cparasitic c=50f ; run across to both dacs
XCwire_t7 t7 vss cparasitic c=50f ; run across to both dacs
XCwire_tb7 tb7 vss cparasitic c=50f ; run across to both dacs
XCwire_t8 t8 vss cparasitic c=50f ; run across to both dacs
XCwire_tb8 tb8 vss cparasitic c=50f ; run across to both dacs
XCwire_t9 t9 vss cparasitic c=50f ; run across to both dacs
XCwire_tb9 tb9 vss cparasitic c=50f ; run across to both dacs
XCwire_t10 t10 vss cparasitic c=50f ; run across to both dacs
XCwire_tb10 tb10 vss cparasitic c=50f ; run across to both dacs
XCwire_t11 t11 vss cparasitic c=50f ; run across to both dacs
XCwire_tb11 tb11 vss cparasitic c=50f ; run across to both dacs
XCwire_t12 t12 vss cparasitic c=50f ; run across to both dacs
XCwire_tb12 tb12 vss cparasitic c=50f ; run across to both dacs
XCwire_t13 t13 vss cparasitic c=50f ; run across to both dacs
XCwire_tb13 tb13 vss cparasitic c=50f ; run across to both dacs
XCwire_t14 t14 vss cparasitic c=50f ; run across to both dacs
XCwire_tb14 tb14 vss cparasitic c=50f ; run across to both dacs
XCwire_t15 t15 vss cparasitic c=50f ; run across to both dacs
XCwire_tb15 tb15 vss cparasitic c=50f ; run across to both dacs
XCwire_t16 t16 vss cparasitic c=50f ; run across to both dacs
XCwire_tb16 tb16 vss cparasitic c=50f ; run across to both dacs

.ends lshift_bank
