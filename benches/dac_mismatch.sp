* dac_mismatch: code 0 over code 15 through the test mux, one mismatch sample a run
.include ../circuits/astmic.sp
.options method=gear reltol=1e-4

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

* test mode: code 0 after reset, then fifteen clock edges to code 15
Vclk clk 0 pwl(0 0 100u 0 100.002u {vdl} 100.5u {vdl} 100.502u 0 101u 0 101.002u {vdl} 101.5u {vdl} 101.502u 0 102u 0 102.002u {vdl} 102.5u {vdl} 102.502u 0 103u 0 103.002u {vdl} 103.5u {vdl} 103.502u 0 104u 0 104.002u {vdl} 104.5u {vdl} 104.502u 0 105u 0 105.002u {vdl} 105.5u {vdl} 105.502u 0 106u 0 106.002u {vdl} 106.5u {vdl} 106.502u 0 107u 0 107.002u {vdl} 107.5u {vdl} 107.502u 0 108u 0 108.002u {vdl} 108.5u {vdl} 108.502u 0 109u 0 109.002u {vdl} 109.5u {vdl} 109.502u 0 110u 0 110.002u {vdl} 110.5u {vdl} 110.502u 0 111u 0 111.002u {vdl} 111.5u {vdl} 111.502u 0 112u 0 112.002u {vdl} 112.5u {vdl} 112.502u 0 113u 0 113.002u {vdl} 113.5u {vdl} 113.502u 0 114u 0 114.002u {vdl} 114.5u {vdl} 114.502u 0)
Vreset rst_n 0 pwl(0 0 10u 0 10.002u {vdl})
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
tran 1u 220u 0 2u
meas tran bottom avg i(vtester) from=70u to=95u
meas tran top avg i(vtester) from=190u to=215u
let ratio_error_code0_pct = 100 * (12 * bottom / top - 1)
print ratio_error_code0_pct
.endc
.end
