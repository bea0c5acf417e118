* gain: closed-loop gain at 20 Hz, the -3 dB frequency and the loop balance of every code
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
let loop_balance_mv = 0
let vdd_current = vector(16)
let vdl_current = vector(16)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  op
  let balance_mv = 1000 * abs(v(xdut.fb) - v(inp))
  if balance_mv > loop_balance_mv
    let loop_balance_mv = balance_mv
  end
  let vdd_current[code] = -i(vvdd)
  let vdl_current[code] = -i(vvdl)
  ac dec 20 10 100k
  set table = gain_{$&code}.txt
  wrdata $table v(out) v(src)
  let code = code + 1
end
print loop_balance_mv

* supply current against code, iref included in vdd
setplot const
let code = vector(16)
setscale code
wrdata supply.txt vdd_current vdl_current
.endc
.end
