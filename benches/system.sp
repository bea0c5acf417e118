* system: the whole circuit from a supply ramp, a 200 Hz tone through code steps, then the steps again in silence
.include ../circuits/astmic.sp
* Tighter node and current tolerances, time grids across the supply ramps, the reset and
* the code steps, and 0.1 ns code edges: with other settings ngspice stops with
* 'timestep too small' on the logic cells (see the design notes on sequencer transients).
.options method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14

xdut vdd 0 vdl iref vcm inp vcm out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel astmic

* supplies ramp, vdd first
Vvdd vdd 0 pwl(0 0 50u {vdd})
Vvdl vdl 0 pwl(0 0 60u 0 80u {vdl})
Vvcm vcm 0 pwl(0 0 50u {vdd/2})
Iref vdd iref 0.25u

* time grids only, connected to nothing else: a breakpoint every 0.5 us from 0 to 130 us
* (supply ramps and reset) and over 4 us from 2 us before each code step. ngspice starts
* again at a tenth of the interval after each breakpoint, so its steps there are 0.05 to
* 0.26 us, about 9 time points a microsecond. A 0.1 us grid took 44, and a 1 us one stopped at
* slow_cold (design note on the system testbench's run time).
Vgrid grid 0 pulse(0 1 0 0.5u 0.5u 0.5u 2u 65)
Rgrid grid 0 1g
Vgrid_e1 grid_e1 0 pulse(0 1 0.098m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e1 grid_e1 0 1g
Vgrid_e2 grid_e2 0 pulse(0 1 9.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e2 grid_e2 0 1g
Vgrid_e3 grid_e3 0 pulse(0 1 19.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e3 grid_e3 0 1g
Vgrid_e4 grid_e4 0 pulse(0 1 24.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e4 grid_e4 0 1g
Vgrid_e5 grid_e5 0 pulse(0 1 29.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e5 grid_e5 0 1g
Vgrid_e6 grid_e6 0 pulse(0 1 34.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e6 grid_e6 0 1g
Vgrid_e7 grid_e7 0 pulse(0 1 40.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e7 grid_e7 0 1g
Vgrid_e8 grid_e8 0 pulse(0 1 46.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e8 grid_e8 0 1g
Vgrid_e9 grid_e9 0 pulse(0 1 55.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e9 grid_e9 0 1g
Vgrid_e10 grid_e10 0 pulse(0 1 58.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e10 grid_e10 0 1g
Vgrid_e11 grid_e11 0 pulse(0 1 63.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e11 grid_e11 0 1g
Vgrid_e12 grid_e12 0 pulse(0 1 65.998m 0.5u 0.5u 0.5u 2u 2)
Rgrid_e12 grid_e12 0 1g

* tone, source and loads
* The second sine cancels the first from 50 ms, a whole number of periods, so the tone stops at a zero crossing.
Vsource src tone dc 0 sin(0 20m 200)
Vtone_stop tone vcm dc 0 sin(0 -20m 200 50m)
Rsource src inp 2.2k
Cout out 0 5p
Ctest test 0 10p

* logic pins: normal mode, code steps with 0.1 ns edges
Vclk clk 0 0
Vreset rst_n 0 pwl(0 0 90u 0 90.002u {vdl})
Vtest_en test_en 0 0
Vtest_sel test_sel 0 0
Vcode0 code0 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode1 code1 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 41m 0 41.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode2 code2 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode3 code3 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 41m 0 41.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode4 code4 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode5 code5 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 41m 0 41.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode6 code6 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode7 code7 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 41m 0 41.0000001m {vdl} 47m {vdl} 47.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode8 code8 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 41m {vdl} 41.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode9 code9 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode10 code10 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 41m {vdl} 41.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode11 code11 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode12 code12 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 41m {vdl} 41.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode13 code13 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 35m {vdl} 35.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 64m 0 64.0000001m {vdl})
Vcode14 code14 0 pwl(0 0 0.1m 0 0.1000001m {vdl} 10m {vdl} 10.0000001m 0 20m 0 20.0000001m {vdl} 25m {vdl} 25.0000001m 0 30m 0 30.0000001m {vdl} 41m {vdl} 41.0000001m 0 56m 0 56.0000001m {vdl} 59m {vdl} 59.0000001m 0 66m 0 66.0000001m {vdl})

.control
set wr_singlescale
set wr_vecnames
tran 5u 69m 0 20u
wrdata system.txt v(out) v(src) v(vdd) v(vdl) i(vvdd) i(vvdl) v(xdut.xcore.vsw)
.endc
.end
