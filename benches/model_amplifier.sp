* model_amplifier: open-loop response and supply current of the dda at each code, biased by the idac and loaded by the feedback network
.include header.sp
.include netlist.sp
.param code=15

xdda vdd 0 inp vcm servo vcm out ibias itest dda
xidac 0 iref ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 idac
* the feedback switches driven at vdd levels, with their wells on vdd in place of vsw
xrdac vdd 0 out fb vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 rdac
xmux vdd 0 out itest test t15 tb15 t16 tb16 testmux

* loop closed at dc only
Rservo out servo 1g
Cservo servo vcm 1

* supplies and loads, the reference fed apart from vdd
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vreference reference 0 {vdd}
Iref reference iref 0.25u
Vinp inp vcm dc 0 ac 1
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
  op
  set table = supply_{$&code}.txt
  wrdata $table i(vvdd) v(out)
  ac dec 10 1 10meg
  set table = open_loop_{$&code}.txt
  wrdata $table v(out) v(inp)
  let code = code + 1
end
.endc
.end
