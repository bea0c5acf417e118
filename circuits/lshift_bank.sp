* lshift_bank
.subckt lshift_bank vdd vsw vdl vss a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16

* code bits
xbit0 vdd vsw vdl vss a0 t0 tb0 s0 sb0 lshift
xbit1 vdd vsw vdl vss a1 t1 tb1 s1 sb1 lshift
xbit2 vdd vsw vdl vss a2 t2 tb2 s2 sb2 lshift
xbit3 vdd vsw vdl vss a3 t3 tb3 s3 sb3 lshift
xbit4 vdd vsw vdl vss a4 t4 tb4 s4 sb4 lshift
xbit5 vdd vsw vdl vss a5 t5 tb5 s5 sb5 lshift
xbit6 vdd vsw vdl vss a6 t6 tb6 s6 sb6 lshift
xbit7 vdd vsw vdl vss a7 t7 tb7 s7 sb7 lshift
xbit8 vdd vsw vdl vss a8 t8 tb8 s8 sb8 lshift
xbit9 vdd vsw vdl vss a9 t9 tb9 s9 sb9 lshift
xbit10 vdd vsw vdl vss a10 t10 tb10 s10 sb10 lshift
xbit11 vdd vsw vdl vss a11 t11 tb11 s11 sb11 lshift
xbit12 vdd vsw vdl vss a12 t12 tb12 s12 sb12 lshift
xbit13 vdd vsw vdl vss a13 t13 tb13 s13 sb13 lshift
xbit14 vdd vsw vdl vss a14 t14 tb14 s14 sb14 lshift

* test selects
xbit15 vdd vsw vdl vss a15 t15 tb15 s15 sb15 lshift
xbit16 vdd vsw vdl vss a16 t16 tb16 s16 sb16 lshift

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
XCwire_t0 t0 vss cparasitic c=50f ; run to the current dac
XCwire_tb0 tb0 vss cparasitic c=50f ; run to the current dac
XCwire_t1 t1 vss cparasitic c=50f ; run to the current dac
XCwire_tb1 tb1 vss cparasitic c=50f ; run to the current dac
XCwire_t2 t2 vss cparasitic c=50f ; run to the current dac
XCwire_tb2 tb2 vss cparasitic c=50f ; run to the current dac
XCwire_t3 t3 vss cparasitic c=50f ; run to the current dac
XCwire_tb3 tb3 vss cparasitic c=50f ; run to the current dac
XCwire_t4 t4 vss cparasitic c=50f ; run to the current dac
XCwire_tb4 tb4 vss cparasitic c=50f ; run to the current dac
XCwire_t5 t5 vss cparasitic c=50f ; run to the current dac
XCwire_tb5 tb5 vss cparasitic c=50f ; run to the current dac
XCwire_t6 t6 vss cparasitic c=50f ; run to the current dac
XCwire_tb6 tb6 vss cparasitic c=50f ; run to the current dac
XCwire_t7 t7 vss cparasitic c=50f ; run to the current dac
XCwire_tb7 tb7 vss cparasitic c=50f ; run to the current dac
XCwire_t8 t8 vss cparasitic c=50f ; run to the current dac
XCwire_tb8 tb8 vss cparasitic c=50f ; run to the current dac
XCwire_t9 t9 vss cparasitic c=50f ; run to the current dac
XCwire_tb9 tb9 vss cparasitic c=50f ; run to the current dac
XCwire_t10 t10 vss cparasitic c=50f ; run to the current dac
XCwire_tb10 tb10 vss cparasitic c=50f ; run to the current dac
XCwire_t11 t11 vss cparasitic c=50f ; run to the current dac
XCwire_tb11 tb11 vss cparasitic c=50f ; run to the current dac
XCwire_t12 t12 vss cparasitic c=50f ; run to the current dac
XCwire_tb12 tb12 vss cparasitic c=50f ; run to the current dac
XCwire_t13 t13 vss cparasitic c=50f ; run to the current dac
XCwire_tb13 tb13 vss cparasitic c=50f ; run to the current dac
XCwire_t14 t14 vss cparasitic c=50f ; run to the current dac
XCwire_tb14 tb14 vss cparasitic c=50f ; run to the current dac
XCwire_t15 t15 vss cparasitic c=50f ; run to the current dac
XCwire_tb15 tb15 vss cparasitic c=50f ; run to the current dac
XCwire_t16 t16 vss cparasitic c=50f ; run to the current dac
XCwire_tb16 tb16 vss cparasitic c=50f ; run to the current dac
XCwire_s0 s0 vss cparasitic c=50f ; run to the feedback network
XCwire_sb0 sb0 vss cparasitic c=50f ; run to the feedback network
XCwire_s1 s1 vss cparasitic c=50f ; run to the feedback network
XCwire_sb1 sb1 vss cparasitic c=50f ; run to the feedback network
XCwire_s2 s2 vss cparasitic c=50f ; run to the feedback network
XCwire_sb2 sb2 vss cparasitic c=50f ; run to the feedback network
XCwire_s3 s3 vss cparasitic c=50f ; run to the feedback network
XCwire_sb3 sb3 vss cparasitic c=50f ; run to the feedback network
XCwire_s4 s4 vss cparasitic c=50f ; run to the feedback network
XCwire_sb4 sb4 vss cparasitic c=50f ; run to the feedback network
XCwire_s5 s5 vss cparasitic c=50f ; run to the feedback network
XCwire_sb5 sb5 vss cparasitic c=50f ; run to the feedback network
XCwire_s6 s6 vss cparasitic c=50f ; run to the feedback network
XCwire_sb6 sb6 vss cparasitic c=50f ; run to the feedback network
XCwire_s7 s7 vss cparasitic c=50f ; run to the feedback network
XCwire_sb7 sb7 vss cparasitic c=50f ; run to the feedback network
XCwire_s8 s8 vss cparasitic c=50f ; run to the feedback network
XCwire_sb8 sb8 vss cparasitic c=50f ; run to the feedback network
XCwire_s9 s9 vss cparasitic c=50f ; run to the feedback network
XCwire_sb9 sb9 vss cparasitic c=50f ; run to the feedback network
XCwire_s10 s10 vss cparasitic c=50f ; run to the feedback network
XCwire_sb10 sb10 vss cparasitic c=50f ; run to the feedback network
XCwire_s11 s11 vss cparasitic c=50f ; run to the feedback network
XCwire_sb11 sb11 vss cparasitic c=50f ; run to the feedback network
XCwire_s12 s12 vss cparasitic c=50f ; run to the feedback network
XCwire_sb12 sb12 vss cparasitic c=50f ; run to the feedback network
XCwire_s13 s13 vss cparasitic c=50f ; run to the feedback network
XCwire_sb13 sb13 vss cparasitic c=50f ; run to the feedback network
XCwire_s14 s14 vss cparasitic c=50f ; run to the feedback network
XCwire_sb14 sb14 vss cparasitic c=50f ; run to the feedback network

.ends lshift_bank
