* pump_core: charging current against Vc on the drawn core alone
.include $ROOT/spice/spurt_core.spice

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* VTH held above the sweep so that the latch stays clear
vthsrc vth_src 0 2.5
rth vth_src vth 1k
cvth vth 0 10p

* bench reference currents as sinks with 20 MOhm of output resistance, as from the reference's NMOS outputs
iref iref_p 0 5u
rref iref_p 0 20Meg
ibuf ibias_buf 0 2.5u
rbuf ibias_buf 0 20Meg
icomp ibias_comp 0 2.5u
rcomp ibias_comp 0 20Meg

* charge enabled after 2 us with the latch clear
vchg chg_s 0 pwl(0 0 2u 0 2.001u {vdd})
rchg chg_s chg_h 1k

xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h 0 vdda csen vddl vdda 0 spurt_core
ccsen csen 0 5f

.include $ROOT/bench/pump_sweep.inc

.end
