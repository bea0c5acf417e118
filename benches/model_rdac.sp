* model_rdac: transfer admittances of the feedback network from fb, at each code
.include header.sp
.include netlist.sp
.param code=15

* the feedback switches driven at vdd levels, with their wells on vdd in place of vsw
xrdac vdd 0 out fb vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 rdac
Vvdd vdd 0 {vdd}
Vout out 0 {vdd/2}
Vvcm vcm 0 {vdd/2}
Vfb fb 0 dc {vdd/2} ac 1
.include model_code.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac dec 10 10 100k
  set table = rdac_{$&code}.txt
  wrdata $table i(vout) i(vvcm)
  let code = code + 1
end
.endc
.end
