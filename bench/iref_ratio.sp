* iref_ratio: reference current at each range code against code 00
.include $ROOT/spice/spurt_core.spice

* Solve with KLU: the default solver's gmin stepping failed at 3 of 30 mismatch samples at tt.
.option klu

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one reference for VTH and VREF
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* range code from 1.2 V logic: 00, 01 at 5 us, 10 at 10 us, 11 at 15 us
vd1 d1_src 0 pwl(0 0 10u 0 10.0005u {vddl})
vd0 d0_src 0 pwl(0 0 5u 0 5.0005u {vddl} 10u {vddl} 10.0005u 0 15u 0 15.0005u {vddl})
rd1 d1_src d1 1k
rd0 d0_src d0 1k
cd1 d1 0 5f
cd0 d0 0 5f

* the mux supplies the shifted range code, with every channel idle
vlogic_off off_src 0 0
rsel0 off_src sel0 1k
rsel1 off_src sel1 1k
rsel2 off_src sel2 1k
rsel3 off_src sel3 1k
rdsw  off_src dsw 1k
rchg  off_src chg 1k
rpd   off_src pd 1k
rt0 ch0 0 1k
rt1 ch1 0 1k
rt2 ch2 0 1k
rt3 ch3 0 1k
xmux ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda 0 spurt_mux

* reference and its core load, pump parked on vcp
xiref vref iref_src ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
vip iref_src iref_p 0
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

.control
save i(vip)
tran 10n 20u 0 20n

* settled current over the last 2 us of each code, about 150 cycles after the step
meas tran i_00 avg i(vip) from=3u to=5u
meas tran i_01 avg i(vip) from=8u to=10u
meas tran i_10 avg i(vip) from=13u to=15u
meas tran i_11 avg i(vip) from=18u to=20u
let ratio_01 = i_00 / i_01
let ratio_10 = i_00 / i_10
let ratio_11 = i_00 / i_11
print ratio_01 ratio_10 ratio_11

* worst distance from 1.5, 2.0 and 2.5
let err_01 = abs(ratio_01 / 1.5 - 1) * 100
let err_10 = abs(ratio_10 / 2.0 - 1) * 100
let err_11 = abs(ratio_11 / 2.5 - 1) * 100
let ratio_err_pct = max(err_01, max(err_10, err_11))
print err_01 err_10 err_11 ratio_err_pct
.endc
.end
