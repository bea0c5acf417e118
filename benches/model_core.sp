* model_core: the whole transistor circuit, gain at 1 kHz at the top code and over frequency at the bottom code
.include header.sp
.include netlist.sp
.include ../circuits/lshift_bank.sp
.include core.sp
.param code=15

xdut vdd 0 vdl iref vcm inp vcm out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 astmic_core
.include supplies.sp
.include static_code.sp
Vsource src vcm dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata core.txt v(out) v(src)

alterparam code = 0
reset
ac dec 50 10 10k
wrdata core_bottom.txt v(out) v(src)
.endc
.end
