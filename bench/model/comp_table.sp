* model table: comparator delay through the trip latch against slope
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param celectrode=22p

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vddlc vddlc 0 {vddl}

* one reference for VTH and VREF
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* range code 00 from 3.3 V logic, charge enabled at 100 ns with the latch clear
vlogic logic 0 {vdd}
rd1 logic d1_hb 1k
rd0 logic d0_hb 1k
rpdh pd_h 0 1k
rpdhb logic pd_hb 1k
vchg chg_s 0 pwl(0 0 100n 0 101n {vdd})
rchg chg_s chg_h 1k

* electrode parked 100 mV below the threshold through 1 GOhm, so the pump ramps it through VTH
vpark park 0 1.9
rpark park el 1g
rtrace vc el 1.85k
cel el 0 {celectrode}

xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
xcsen csen_l csen vddlc 0 sg13g2_buf_1
ccsen csen_l 0 2f
cw_iref iref_p 0 20f
cw_ibb ibias_buf 0 10f
cw_ibc ibias_comp 0 10f

* half the logic supply, the csen threshold
rhalf1 vddl half 1meg
rhalf2 half 0 1meg

.control
set num_threads=1
save v(vc) v(vth) v(csen_l) v(half)
* 300 pF at 5.45 uA (ff_hot) ramps at 0.018 V/us, below full scale's 0.0244 V/us at any range code
let electrodes = vector(9)
compose electrodes values 3.3p 6.8p 15p 33p 68p 100p 150p 200p 300p

* one ramp through VTH for each electrode
let k = 0
while k lt 9
  let c_now = electrodes[k]
  alterparam celectrode = $&c_now
  reset
  let t_stop = 100e-9 + 0.12 * c_now / 3.5e-6 + 0.4e-6
  tran 0.5n $&t_stop 0 1n
  meas tran t_near when v(vc)=1.99 rise=1
  meas tran t_cross when v(vc)=v(vth) rise=1
  meas tran v_cross find v(vth) at=$&t_cross
  meas tran t_csen when v(csen_l)=v(half) rise=1
  let slope = (v_cross - 1.99) / (t_cross - t_near)
  let delay = t_csen - t_cross
  echo "table comparator_delay $&slope $&delay"
  let k = k + 1
end
.endc
.end
