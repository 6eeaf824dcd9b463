* iref_pd: power-down and wake of the reference, the mux and the core through the mux
.include $ROOT/spice/spurt_core.spice

* supplies, with the reference and the mux on their own ammeters
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vdut vdda vdda_ref 0
vmux vdda vdda_mux 0

* one reference for VTH and VREF
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* power-down from 1.2 V logic: awake, asleep from 20 us to 50 us, awake again
vpd pd_src 0 pwl(0 0 20u 0 20.0005u {vddl} 50u {vddl} 50.0005u 0)
rpd pd_src pd 1k
cpd pd 0 5f

* DSW high holds vc at ground, every other control input low
vdsw dsw_s 0 {vddl}
vlow low_s 0 0
rdsw dsw_s dsw 1k
rsel0 low_s sel0 1k
rsel1 low_s sel1 1k
rsel2 low_s sel2 1k
rsel3 low_s sel3 1k
rchg low_s chg 1k
rd1 low_s d1 1k
rd0 low_s d0 1k
rt0 ch0 0 1k
rt1 ch1 0 1k
rt2 ch2 0 1k
rt3 ch3 0 1k
xmux ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda_mux 0 spurt_mux

* reference with the core as its load, bias lines on ammeters
xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda_ref 0 spurt_iref
vip ipn iref_p 0
vib ibn ibias_buf 0
vic icn ibias_comp 0
xcore vc vcp vth ipn ibn icn chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

.control
save i(vdut) i(vmux) i(vip) i(vib) i(vic) i(vdda) i(vddl) v(pd) v(pd_h)
tran 5n 70u 0 10n
let iref = i(vip)

* currents late in the sleep
meas tran idd_ref avg i(vdut) from=45u to=50u
meas tran idd_mux avg i(vmux) from=45u to=50u
meas tran iref_sleep avg i(vip) from=45u to=50u
meas tran ibuf_sleep avg i(vib) from=45u to=50u
meas tran icomp_sleep avg i(vic) from=45u to=50u
let idd_pd_na = idd_ref * 1e9
* the mux can return a few pA to vdda from its vddl side, so its figure is a magnitude
let mux_pd_na = abs(idd_mux) * 1e9
let bias_pd_na = max(abs(iref_sleep), max(abs(ibuf_sleep), abs(icomp_sleep))) * 1e9
print idd_pd_na mux_pd_na bias_pd_na

* the whole channel: reference, mux and core on vdda and vddl
let supply = -(i(vdda) + i(vddl))
meas tran idd_channel avg supply from=45u to=50u
let channel_pd_ua = idd_channel * 1e6
print channel_pd_ua

* settled current before the sleep and at the end
meas tran i_awake avg iref from=18u to=20u
meas tran i_final avg iref from=68u to=70u
let iref_ua = i_final * 1e6
let wake_ratio = i_final / i_awake
print iref_ua wake_ratio

* wake time from pd falling to the last exit from the 0.1 % band
meas tran t_pd when v(pd)=0.5 fall=1
let err = abs((iref - i_final) / i_final)
meas tran t_in when err=1e-3 cross=LAST from=50u to=70u
let wake_us = (t_in - t_pd) * 1e6
print wake_us
.endc
.end
