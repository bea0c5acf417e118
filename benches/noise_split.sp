* noise_split: input-referred noise by device at codes 0 and 15, the circuit of the noise testbench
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
set filetype=binary
foreach code 0 15
  alterparam code = $code
  reset
  ac dec 20 10 100k
  wrdata gain_{$code}.txt v(out) v(src)
  * the last argument keeps every noise generator's spectrum in the noise1 plot
  noise v(out) vsource dec 40 10 20k 1
  setplot previous
  write noise_{$code}.raw
  destroy all
end
.endc
.end
