* gain_mismatch: closed-loop gain at every code, one mismatch sample a run
.include ../circuits/astmic.sp
.param code=15
.options method=gear reltol=1e-4

xdut vdd 0 vdl iref vcm inp vcm out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 astmic_core
.include supplies.sp
.include static_code.sp
Vsource src vcm dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac dec 10 10 100
  set table = gain_{$&code}.txt
  wrdata $table v(out) v(src)
  let code = code + 1
end
.endc
.end
