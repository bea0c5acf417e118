* broken_loop: the amplifier loop opened at the dda output for double injection, with supplies, loads and the code
xdda vdd 0 inp vcm fb vcm amp ibias itest dda
Vinject out amp dc 0 ac {voltage_run}
Iinject 0 out dc 0 ac {1-voltage_run}
xrdac vsw 0 out fb vcm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 rdac
xidac 0 iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 idac
xmux vdd 0 out itest test t15 tb15 t16 tb16 testmux
xvsw vdd 0 vsw vsw
xshift vdd vsw vdl 0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 lshift_bank
XCwire_out out 0 cparasitic c=60f
XCwire_fb fb 0 cparasitic c=30f
XCwire_ibias ibias 0 cparasitic c=40f

* supplies, source, loads and the code, with output readout when output_readout is 1
.include supplies.sp
.include static_code.sp
Vsource src vcm 0
