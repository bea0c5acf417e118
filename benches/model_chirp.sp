* model_chirp: the fitted model through a log chirp from 100 Hz to 4 kHz over 8.4 s at 80 mVrms, its code stepped with the tone
.include corner.sp
.param code=0 output_readout=0

.include model_instance.sp
.include supplies.sp
.include chirp_code.sp
Bsource src vcm v = 0.11313708 * sin(6.2831853 * 100 * 8.4 / ln(40) * (exp(time * ln(40) / 8.4) - 1))

.control
set num_threads=1
pre_osdi astmic.osdi
set wr_singlescale
set wr_vecnames
tran 20u 8.4 0 5u
linearize v(out) i(vvdd)
wrdata chirp.txt v(out) i(vvdd)
.endc
.end
