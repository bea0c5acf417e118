* astmic
.include dda.sp
.include idac.sp
.include rdac.sp
.include lshift.sp
.include lshift_bank.sp
.include testmux.sp
.include vsw.sp
.include ../build/sequencer.spice

.subckt astmic vdd vss vdl iref vcm inp inn out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel

* code and test selects
xsequencer vdl vss clk rst_n test_en test_sel code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 sequencer
xcore vdd vss vdl iref vcm inp inn out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 astmic_core
.ends astmic

* analog core behind the sequencer
* Testbenches with a static code drive a0 to a16 directly, because no logic acts in them.
.subckt astmic_core vdd vss vdl iref vcm inp inn out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16

* switch supply and level shifters
* s15, s16 and their complements drive nothing.
xvsw vdd vss vsw vsw
xshift vdd vsw vdl vss a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 lshift_bank

* bias and amplifier
xidac vss iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 idac
xdda vdd vss inp inn fb vcm out ibias itest dda
xrdac vsw vss out fb vcm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 rdac
xmux vdd vss out itest test t15 tb15 t16 tb16 testmux

* wire loads
XCwire_itest itest vss cparasitic c=40f
XCwire_t0 t0 vss cparasitic c=40f
XCwire_t1 t1 vss cparasitic c=40f
XCwire_t2 t2 vss cparasitic c=40f
XCwire_t3 t3 vss cparasitic c=40f
XCwire_t4 t4 vss cparasitic c=40f
XCwire_t5 t5 vss cparasitic c=40f
XCwire_t6 t6 vss cparasitic c=40f
XCwire_t7 t7 vss cparasitic c=40f
XCwire_t8 t8 vss cparasitic c=40f
XCwire_t9 t9 vss cparasitic c=40f
XCwire_t10 t10 vss cparasitic c=40f
XCwire_t11 t11 vss cparasitic c=40f
XCwire_t12 t12 vss cparasitic c=40f
XCwire_t13 t13 vss cparasitic c=40f
XCwire_t14 t14 vss cparasitic c=40f
XCwire_tb0 tb0 vss cparasitic c=40f
XCwire_tb1 tb1 vss cparasitic c=40f
XCwire_tb2 tb2 vss cparasitic c=40f
XCwire_tb3 tb3 vss cparasitic c=40f
XCwire_tb4 tb4 vss cparasitic c=40f
XCwire_tb5 tb5 vss cparasitic c=40f
XCwire_tb6 tb6 vss cparasitic c=40f
XCwire_tb7 tb7 vss cparasitic c=40f
XCwire_tb8 tb8 vss cparasitic c=40f
XCwire_tb9 tb9 vss cparasitic c=40f
XCwire_tb10 tb10 vss cparasitic c=40f
XCwire_tb11 tb11 vss cparasitic c=40f
XCwire_tb12 tb12 vss cparasitic c=40f
XCwire_tb13 tb13 vss cparasitic c=40f
XCwire_tb14 tb14 vss cparasitic c=40f
XCwire_s0 s0 vss cparasitic c=40f
XCwire_s1 s1 vss cparasitic c=40f
XCwire_s2 s2 vss cparasitic c=40f
XCwire_s3 s3 vss cparasitic c=40f
XCwire_s4 s4 vss cparasitic c=40f
XCwire_s5 s5 vss cparasitic c=40f
XCwire_s6 s6 vss cparasitic c=40f
XCwire_s7 s7 vss cparasitic c=40f
XCwire_s8 s8 vss cparasitic c=40f
XCwire_s9 s9 vss cparasitic c=40f
XCwire_s10 s10 vss cparasitic c=40f
XCwire_s11 s11 vss cparasitic c=40f
XCwire_s12 s12 vss cparasitic c=40f
XCwire_s13 s13 vss cparasitic c=40f
XCwire_s14 s14 vss cparasitic c=40f
XCwire_sb0 sb0 vss cparasitic c=40f
XCwire_sb1 sb1 vss cparasitic c=40f
XCwire_sb2 sb2 vss cparasitic c=40f
XCwire_sb3 sb3 vss cparasitic c=40f
XCwire_sb4 sb4 vss cparasitic c=40f
XCwire_sb5 sb5 vss cparasitic c=40f
XCwire_sb6 sb6 vss cparasitic c=40f
XCwire_sb7 sb7 vss cparasitic c=40f
XCwire_sb8 sb8 vss cparasitic c=40f
XCwire_sb9 sb9 vss cparasitic c=40f
XCwire_sb10 sb10 vss cparasitic c=40f
XCwire_sb11 sb11 vss cparasitic c=40f
XCwire_sb12 sb12 vss cparasitic c=40f
XCwire_sb13 sb13 vss cparasitic c=40f
XCwire_sb14 sb14 vss cparasitic c=40f

.ends astmic_core
