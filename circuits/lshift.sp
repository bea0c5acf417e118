* lshift
.subckt lshift vdd vsw vdl vss a t tb s sb

* input inverter on vdl
xinvp ab a vdl vdl sg13_hv_pmos w=1u l=0.4u ; hv device works from 1.08 v, light load
xinvn ab a vss vss sg13_hv_nmos w=0.5u l=0.45u ; ratioed against the pmos for a mid threshold

* pull-downs
xdownb xb a vss vss sg13_hv_nmos w=4u l=0.45u ; near 1.08 v gate it must beat the pull-up
xdown x ab vss vss sg13_hv_nmos w=4u l=0.45u ; same as its partner

* cross-coupled pull-ups
xupb xb x vdd vdd sg13_hv_pmos w=0.5u l=4u ; long and narrow so the pull-down wins
xup x xb vdd vdd sg13_hv_pmos w=0.5u l=4u ; same as its partner

* keepers
* keepers hold the latch while vdl is at 0. without them both nodes float near
* mid-rail and the output inverters draw tens of microamps from vdd.
xkeepb xb x vss vss sg13_hv_nmos w=0.5u l=4u ; weak, its gate drops before it would fight
xkeep x xb vss vss sg13_hv_nmos w=0.5u l=4u ; same as its partner

* output inverters
xtp t xb vdd vdd sg13_hv_pmos w=1u l=0.4u ; 1 pf in tens of ns, modest supply spikes
xtn t xb vss vss sg13_hv_nmos w=0.5u l=0.45u ; 1 pf in tens of ns, modest supply spikes
xtbp tb x vdd vdd sg13_hv_pmos w=1u l=0.4u ; as t
xtbn tb x vss vss sg13_hv_nmos w=0.5u l=0.45u ; as t

* feedback switch drivers on vsw
* Only these two inverters sit on vsw, so a code step draws just the feedback gates' charge from it.
xsp s xb vsw vsw sg13_hv_pmos w=1u l=0.4u ; as t, off with its gate at vdd and vsw up to 150 mV below
xsn s xb vss vss sg13_hv_nmos w=0.5u l=0.45u ; as t
xsbp sb x vsw vsw sg13_hv_pmos w=1u l=0.4u ; as s
xsbn sb x vss vss sg13_hv_nmos w=0.5u l=0.45u ; as s

.ends lshift
