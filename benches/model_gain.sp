* model_gain: the verilog-a model at the top code, gain at 1 kHz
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
.endc
.end
