* model_logic: idle supply currents of the level-shifter bank at each code, its switch drivers on vdd
.include header.sp
.include netlist.sp
.include ../circuits/lshift_bank.sp
.param code=15

xshift vdd vdd vdl 0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 lshift_bank
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
.include static_code.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 10n 2u
  set table = logic_{$&code}.txt
  wrdata $table i(vvdd) i(vvdl)
  let code = code + 1
end
.endc
.end
