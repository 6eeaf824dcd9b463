* iref_step: reference current settling after a range change
.include $ROOT/spice/spurt_core.spice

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

* range code from 1.2 V logic, 00 then 11 at 10 us and 00 again at 40 us
vrng rng_src 0 pwl(0 0 10u 0 10.0005u {vddl} 40u {vddl} 40.0005u 0)
rd1 rng_src d1 1k
rd0 rng_src d0 1k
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
tran 5n 70u 0 10n
let iref = i(vip)

* settled values at the end of each hold
meas tran i_low avg iref from=39u to=40u
meas tran i_high avg iref from=69u to=70u
let ratio = i_high / i_low
print ratio

* last time each step leaves the 0.1 % band
let err_down = abs((iref - i_low) / i_low)
let err_up = abs((iref - i_high) / i_high)
meas tran t_down when err_down=1e-3 cross=LAST from=10u to=40u
meas tran t_up when err_up=1e-3 cross=LAST from=40u to=70u
let down_cycles = (t_down - 10e-6) * 50e6
let up_cycles = (t_up - 40e-6) * 50e6
print down_cycles up_cycles

* a step that did not happen gives no figure
if abs(ratio - 2.5) gt 0.25
  echo "iref_step: range step not seen, ratio $&ratio"
else
  let settle_cycles = max(down_cycles, up_cycles)
  print settle_cycles
end
.endc
.end
