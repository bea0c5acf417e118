* model_gain: the verilog-a model, gain at 1 kHz at the top code and over frequency at the bottom code
.include header.sp
.param code=15

.include model_instance.sp
.include supplies.sp
.include static_code.sp
Vsource src vcm dc 0 ac 1

.control
set num_threads=1
pre_osdi astmic.osdi
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata model.txt v(out) v(src)

alterparam code = 0
reset
ac dec 50 10 10k
wrdata model_bottom.txt v(out) v(src)
.endc
.end
