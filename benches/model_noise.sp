* model_noise: input noise of the fitted model at each code, 2.2 kohm source included
.include corner.sp
.param code=15 output_readout=0

.include model_instance.sp
.include supplies.sp
.include static_code.sp
Vsource src vcm dc 0 ac 1

.control
set num_threads=1
pre_osdi astmic.osdi
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  noise v(out) vsource dec 40 10 20k
  setplot previous
  set table = noise_{$&code}.txt
  wrdata $table inoise_spectrum
  let code = code + 1
end
.endc
.end
