* dac: bias readout through the test mux at each of the 16 codes of the test counter
.include ../circuits/astmic.sp
* Tight node and current tolerances as in the system testbench, and cshunt for 5 fF from every
* node to ground. Without it the clocked run stops with 'timestep too small' on a clock edge at
* slow_cold, and with 1 fF it still stopped at the cold crossings of the ranges (see the design
* notes on sequencer transients). It carries no DC current, so the settled readout does not see it.
* itl1 gives the operating point's solves without added gmin, the first one and the last one after
* gmin stepping, 500 Newton iterations instead of 100. With 100 the last one failed at slow_cold
* (design note on the dac testbench's operating point).
.options method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 cshunt=5f itl1=500

xdut vdd 0 vdl iref vcm inp vcm out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel astmic

* supplies, tester and loads
.include supplies.sp
Vsource src vcm 0
Vtester test 0 {vdd/2}

* test mode, bias readout, the counter clocked from reset
.include tester_clock.sp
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

.save i(vtester) v(clk) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8) v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14)

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 900u 0 0.5u
wrdata dac.txt i(vtester) v(clk) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7) v(xdut.a8) v(xdut.a9) v(xdut.a10) v(xdut.a11) v(xdut.a12) v(xdut.a13) v(xdut.a14)
.endc
.end
