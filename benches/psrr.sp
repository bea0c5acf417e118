* psrr: gain from a ripple in series with vdd and from the source, at codes 0 and 15
.include ../circuits/astmic.sp
.param code=15 ripple=1 signal=0
.options method=gear reltol=1e-4

* The ripple reaches the core's vdd pin only, so the dda, the level shifters' outputs and every switch bulk move with it.
* vcm stays a fixed vdd/2 and IREF an ideal current from vdd, so neither reference carries the ripple.
xdut supply 0 vdl iref vcm inp vcm out test a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 astmic_core
.include supplies.sp
.include static_code.sp
Vripple supply vdd dc 0 ac {ripple}
Vsource src vcm dc 0 ac {signal}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vsw_drop_mv = 0
foreach code 0 15
  alterparam code = $code
  alterparam ripple = 1
  alterparam signal = 0
  reset

  * a false operating point with vsw near vss would leave the core off
  op
  let drop_mv = 1000 * (v(supply) - v(xdut.vsw))
  if drop_mv > vsw_drop_mv
    let vsw_drop_mv = drop_mv
  end

  ac dec 20 10 10k
  set table = psrr_supply_{$code}.txt
  wrdata $table v(out) v(supply)

  alterparam ripple = 0
  alterparam signal = 1
  reset
  ac dec 20 10 10k
  set table = psrr_signal_{$code}.txt
  wrdata $table v(out) v(src)
end
print vsw_drop_mv
.endc
.end
