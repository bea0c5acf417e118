* stability: loop gain by double injection at the amplifier output, 16 codes, both loads
.include ../circuits/dda.sp
.include ../circuits/idac.sp
.include ../circuits/rdac.sp
.include ../circuits/lshift.sp
.include ../circuits/lshift_bank.sp
.include ../circuits/testmux.sp
.include ../circuits/vsw.sp
.param code=15 voltage_run=1
.options method=gear reltol=1e-4

* the loop, broken at the amplifier output
.include broken_loop.sp

* Only the injection vectors are kept, because 64 sweeps of every node of the extracted core took 6 GB.
.save v(amp) v(out) i(vinject)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let load = 0
while load < 2
  if load = 0
    set name = out
  else
    set name = test
  end
  let code = 0
  while code < 16
    alterparam output_readout = $&load
    alterparam code = $&code
    alterparam voltage_run = 1
    reset
    ac dec 20 10 100meg
    set table = loop_{$name}_{$&code}_v.txt
    wrdata $table v(amp) v(out)
    destroy all
    alterparam voltage_run = 0
    reset
    ac dec 20 10 100meg
    set table = loop_{$name}_{$&code}_i.txt
    wrdata $table i(vinject)
    destroy all
    let code = code + 1
  end
  let load = load + 1
end
.endc
.end
