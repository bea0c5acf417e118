* dac: bias readout through the test mux at each of the 16 codes of the test counter
.include ../circuits/astmic.sp
.param code=0
.options method=gear reltol=1e-4

.include counter_preset.sp

xdut vdd 0 vdl iref vcm inp vcm out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel astmic

* supplies, tester and loads
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Vvcm vcm 0 {vdd/2}
Iref vdd iref 0.25u
Rsource src inp 2.2k
Vsource src vcm 0
Cout out 0 5p
Ctest test 0 10p
Vtester test 0 {vdd/2}

* test mode, bias readout, the counter held at the preset code
Vclk clk 0 0
Vreset rst_n 0 {vdl}
Vtest_en test_en 0 {vdl}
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
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 1u 60u 0 2u
  set table = dac_{$&code}.txt
  wrdata $table i(vtester)
  let code = code + 1
end
.endc
.end
