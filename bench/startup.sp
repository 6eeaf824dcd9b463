iref start-up on a supply ramp

.param tramp=1u

* supply ramp and bench reference
vsup vdda 0 pwl(0 0 {tramp} {vdd})
vdut vdda vdut 0
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvref vref 0 10p
cvth vth 0 10p

* range code 00 and power-down off from level shifters on vdda
rd1 vdda d1_hb 1k
rd0 vdda d0_hb 1k
rpdh pd_h 0 1k
rpdhb vdda pd_hb 1k

* core as the load, pump parked on vcp
.include $ROOT/spice/spurt_core.spice
vlog vddl 0 {vddl}
vcs vcs 0 1.0
rcs vcs vc 1k
cchg chg_h 0 5f
rchg chg_h 0 1k
xcore vc vcp vth ipn ibn icn chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f
vip ipn iref_p 0
vib ibn ibias_buf 0
vic icn ibias_comp 0

xdut vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdut 0 spurt_iref

.tran 10n {tramp+22u}

* currents 20 us after the ramp
.meas tran iref_ua find par('i(vip)*1e6') at={tramp+20u}
.meas tran ibias_buf_ua find par('i(vib)*1e6') at={tramp+20u}
.meas tran ibias_comp_ua find par('i(vic)*1e6') at={tramp+20u}
.meas tran idd_ua avg par('i(vdut)*1e6') from={tramp+18u} to={tramp+20u}
.meas tran iref_15us_ua find par('i(vip)*1e6') at={tramp+15u}

* kick device is off once start reaches vdda
.meas tran start_v find v(xdut.start) at={tramp+20u}

.control
run

* time from the end of the ramp to the last exit of Iref from 0.1 % of its final value
let last = length(time) - 1
let iref_final = i(vip)[last]
let vdda_final = v(vdda)[last]
let iref_error = abs(i(vip) / iref_final - 1)
let vdda_fraction = v(vdda) / vdda_final
meas tran t_ramp when vdda_fraction=0.999 rise=1
meas tran t_last when iref_error=1e-3 cross=LAST
let settle_us = (t_last - t_ramp) * 1e6
print settle_us
.endc
.end
