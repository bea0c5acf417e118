* vsw_filter: ripple from vdd to vsw at 1 kHz through the drawn filter, loaded by the level shifters and the feedback network at codes 0 and 15
.include ../circuits/vsw.sp
.include ../circuits/lshift.sp
.include ../circuits/lshift_bank.sp
.include ../circuits/rdac.sp
.param code=0

* The shifters share the rippling vdd with the filter, as in the core, so their vdd-side gates couple into vsw as well.
xdut supply 0 vsw vsw
xshift supply vsw vdl 0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 lshift_bank
xrdac vsw 0 vcm vcm vcm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 rdac

* supplies and the code
Vvdd vdd 0 {vdd}
Vripple supply vdd dc 0 ac 1
Vvdl vdl 0 {vdl}
Vvcm vcm 0 {vdd/2}
.include static_code.sp

.control
set num_threads=1
let attenuation_db = 1000
let vsw_drop_mv = -1e6
foreach code 0 15
  alterparam code = $code
  reset

  * drop at the operating point, then the ripple
  op
  let drop_mv = 1000 * (v(supply) - v(vsw))
  echo code $code: vsw $&drop_mv mV under vdd
  if drop_mv > vsw_drop_mv
    let vsw_drop_mv = drop_mv
  end

  ac lin 1 1k 1k
  let code_db = db(v(supply)) - db(v(vsw))
  echo code $code: $&code_db dB at 1 kHz
  if code_db < attenuation_db
    let attenuation_db = code_db
  end
end

* More than 150 mV of drop is a false operating point or a leak, and the ac figure around it means nothing, so the row is failed.
if vsw_drop_mv > 150
  echo vsw_filter: vsw sits $&vsw_drop_mv mV under vdd and the limit is 150 mV
  let attenuation_db = 0
end
print attenuation_db
print vsw_drop_mv
.endc
.end
