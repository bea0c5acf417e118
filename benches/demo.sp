* demo: gain at 20 Hz and 1 kHz and supply current at each of the 16 codes
.include ../circuits/astmic.sp
.param code=15
.options method=gear reltol=1e-4

xdut vdd 0 vdl iref vcm inp vcm out test code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 clk rst_n test_en test_sel astmic

* supplies, source and loads
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Vvcm vcm 0 {vdd/2}
Iref vdd iref 0.25u
Vsource src vcm dc 0 ac 1
Rsource src inp 2.2k
Cout out 0 5p
Ctest test 0 10p

* logic pins in normal mode
Vclk clk 0 0
* reset held: the test counter, unused in normal mode, gets one defined state, as in the
* gain and noise testbenches, whose operating points at fast_hot need it
Vreset rst_n 0 0
Vtest_en test_en 0 0
Vtest_sel test_sel 0 0
Vcode0 code0 0 {vdl*(code>0)}
Vcode1 code1 0 {vdl*(code>1)}
Vcode2 code2 0 {vdl*(code>2)}
Vcode3 code3 0 {vdl*(code>3)}
Vcode4 code4 0 {vdl*(code>4)}
Vcode5 code5 0 {vdl*(code>5)}
Vcode6 code6 0 {vdl*(code>6)}
Vcode7 code7 0 {vdl*(code>7)}
Vcode8 code8 0 {vdl*(code>8)}
Vcode9 code9 0 {vdl*(code>9)}
Vcode10 code10 0 {vdl*(code>10)}
Vcode11 code11 0 {vdl*(code>11)}
Vcode12 code12 0 {vdl*(code>12)}
Vcode13 code13 0 {vdl*(code>13)}
Vcode14 code14 0 {vdl*(code>14)}

.control
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 1u 300u 0 2u
  meas tran supply avg i(vvdd) from=250u to=300u
  let supply_ua = -1e6 * supply
  set supply_text = "$&supply_ua"
  ac lin 1 20 20
  let gain_db = db(v(out) / v(src))
  set gain_20_text = "$&gain_db"
  ac lin 1 1k 1k
  let gain_db = db(v(out) / v(src))
  set gain_1k_text = "$&gain_db"
  echo "code $&code: gain_db_20hz = $gain_20_text gain_db_1khz = $gain_1k_text supply_ua = $supply_text"
  let code = code + 1
end
.endc
.end
