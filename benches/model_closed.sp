* model_closed: input noise of the dda closed by the feedback network at each code, and its output swing at codes 0 and 15
.include header.sp
.include netlist.sp
.param code=15

xdda vdd 0 inp vcm fb vcm out ibias itest dda
xidac 0 iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 idac
* the feedback switches driven at vdd levels, with their wells on vdd in place of vsw
xrdac vdd 0 out fb vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 rdac
xmux vdd 0 out itest test t15 tb15 t16 tb16 testmux

* supplies and loads, with no source resistance, since the bench that runs the model adds its own
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Iref vdd iref 0.25u
Vsource inp vcm dc 0 ac 1 sin(0 0.25 50)
Cout out 0 5p
Ctest test 0 10p
.include model_code.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  noise v(out) vsource dec 20 10 20k
  setplot previous
  set table = noise_{$&code}.txt
  wrdata $table inoise_spectrum
  let code = code + 1
end

* A slow sine drives out into both rails, because a dc sweep into the rails falls back to transient operating points.
foreach code 0 15
  alterparam code = $code
  reset
  tran 10u 20m
  set table = swing_{$code}.txt
  wrdata $table v(inp) v(vcm) v(out)
end
.endc
.end
