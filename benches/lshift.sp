* lshift: one level shifter, delay of each edge into the load of a dac switch bank
.include ../circuits/lshift.sp
.options method=gear reltol=1e-4

xbit vdd vdd vdl 0 a t tb s sb lshift

* supplies and input
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Va a 0 pwl(0 0 2u 0 2.002u {vdl} 6u {vdl} 6.002u 0)

* the current dac switches on t and tb, the feedback switches on s and sb
Ct t 0 1p
Ctb tb 0 1p
Cs s 0 0.3p
Csb sb 0 0.3p

.tran 2n 10u 0 5n
.control
run
let half_vdl = v(vdl)[0] / 2
let half_vdd = v(vdd)[0] / 2
meas tran rise_delay trig v(a) val=$&half_vdl rise=1 targ v(t) val=$&half_vdd rise=1
meas tran fall_delay trig v(a) val=$&half_vdl fall=1 targ v(t) val=$&half_vdd fall=1
meas tran static_current avg i(vvdd) from=4u to=6u
let lshift_rise_ns = 1e9 * rise_delay
let lshift_fall_ns = 1e9 * fall_delay
let lshift_static_na = -1e9 * static_current
print lshift_rise_ns lshift_fall_ns lshift_static_na
.endc
.end
