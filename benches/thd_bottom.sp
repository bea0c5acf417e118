* thd_bottom: 80 mVrms at 100 Hz, inside the bottom code's band, one mismatch sample a run
.include ../circuits/astmic.sp
.options method=gear reltol=1e-4

xdut vdd 0 vdl iref vcm inp vcm out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel astmic

* supplies, source and loads
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Vvcm vcm 0 {vdd/2}
Iref vdd iref 0.25u
Vsource src vcm dc 0 sin(0 {0.08*sqrt(2)} 100)
Rsource src inp 2.2k
Cout out 0 5p
Ctest test 0 10p

* logic pins in normal mode, code 0
Vclk clk 0 0
* reset held: the test counter, unused in normal mode, gets one defined state, as in the
* gain and noise testbenches, whose operating points at fast_hot need it
Vreset rst_n 0 0
Vtest_en test_en 0 0
Vtest_sel test_sel 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vcode8 code8 0 0
Vcode9 code9 0 0
Vcode10 code10 0 0
Vcode11 code11 0 0
Vcode12 code12 0 0
Vcode13 code13 0 0
Vcode14 code14 0 0

.control
set wr_singlescale
set wr_vecnames
tran 10u 40m 0 10u
wrdata thd_bottom.txt v(out)
.endc
.end
