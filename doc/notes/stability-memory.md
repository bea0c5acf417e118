# Stability testbench out of memory

## Failure
`make crossings` at commit a839ad2 (`signoff sim -j 6 crossings/crossings.toml gain thd stability lshift dac` at the six crossings) lost the stability testbench at ss_cold_high_supply, ff_hot_low_supply and ff_hot_slow_passives with "ngspice: exit code -9". The kernel's log shows the out-of-memory killer ending an ngspice process of 6.4 GB resident. Every other testbench at the six crossings ran through.

## Cause
The testbench runs 64 AC sweeps (16 codes, two loads, a voltage and a current injection) of 141 points each in one ngspice session, and ngspice kept every node of the extracted core for every sweep. Three such runs at once, beside the other testbenches, took more than the machine's 24 GB.

## Fix
The deck saves only v(amp), v(out) and i(vinject), which the loop-gain measurement reads, and destroys each sweep once its table is written. `signoff sim signoff/astmic.toml stability --corner typical` then gave the same margins as the clean-clone CI run of cd120ad (phase_margin_deg 87.057, pm_out_worst_deg 97.224), and the three lost crossings, run again at once with `signoff sim -j 3 crossings/crossings.toml stability` at commit e200717, ran through with no ngspice process above 64 MB resident (sampled every 5 s).
