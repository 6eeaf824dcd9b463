iref forcing loop phase margin

* supplies and bench reference
vsup vdda 0 {vdd}
vrefsrc ref 0 dc 2.0 ac 1
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvref vref 0 10p
cvth vth 0 10p

* range code 00, powered up
vd1 d1s 0 {vdd}
rd1 d1s d1_hb 1k
vd0 d0s 0 {vdd}
rd0 d0s d0_hb 1k
rpdh pd_h 0 1k
rpdhb d0s pd_hb 1k

* core as the load, pump parked on vcp
.include $ROOT/spice/spurt_core.spice
vlog vddl 0 {vddl}
vcs vcs 0 1.0
rcs vcs vc 1k
rchg chg_h 0 1k
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

xdut vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref

.control
ac dec 40 10 1g

* loop gain from the follower identity
let h = v(xdut.force)/v(vref)
let loop = h/(1-h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu_hz when loop_db=0 fall=1
meas ac phase_fu find loop_deg at=fu_hz
meas ac a0_db find loop_db at=10
let pm_deg = 180 + phase_fu
print pm_deg fu_hz a0_db
.endc
.end
