* pump: charging current against Vc through spurt_core
.include $ROOT/spice/spurt_core.spice

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one reference, VTH held above the sweep so that the latch stays clear
vrefsrc ref 0 3.0
rth1 ref vth 5k
rth2 vth 0 25k
rref1 ref vref 20k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* range code 00 from 3.3 V logic, charge enabled after 2 us with the latch clear
vlogic logic 0 {vdd}
rd1 logic d1_hb 1k
rd0 logic d0_hb 1k
rpdh pd_h 0 1k
rpdhb logic pd_hb 1k
vchg chg_s 0 pwl(0 0 2u 0 2.001u {vdd})
rchg chg_s chg_h 1k

xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

.include $ROOT/bench/pump_sweep.inc

.end
