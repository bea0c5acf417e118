* model_thd: the fitted model at codes 15 (1 kHz) and 0 (100 Hz), over a range of input levels
.include corner.sp
.param code=15 output_readout=0 millivolts=80 tone=1k

.include model_instance.sp
.include supplies.sp
.include static_code.sp
Vsource src vcm dc 0 sin(0 {millivolts*1e-3*sqrt(2)} {tone})

.control
set num_threads=1
pre_osdi astmic.osdi
set wr_singlescale
set wr_vecnames
foreach level 20 40 80 100 115 130 160
  alterparam millivolts = $level
  alterparam code = 15
  alterparam tone = 1k
  reset
  tran 1u 6m 0 1u
  set table = thd_15_{$level}.txt
  wrdata $table v(out)
  alterparam code = 0
  alterparam tone = 100
  reset
  tran 10u 60m 0 10u
  set table = thd_0_{$level}.txt
  wrdata $table v(out)
end
.endc
.end
