* model table: level-shifter delay and the charge at the start of a ramp
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param t_sel=2u t_chg=2.08u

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

* controller steps with 500 ps edges into interface cells
* sel0 rises, DSW falls half a cycle later and chg four cycles after sel0, as the sequence runs.
vsel0 sel0_l 0 pwl(0 0 {t_sel} 0 {t_sel+0.5n} {vddl})
vdsw dsw_l 0 pwl(0 {vddl} {t_sel+10n} {vddl} {t_sel+10.5n} 0)
vchg chg_l 0 pwl(0 0 {t_chg} 0 {t_chg+0.5n} {vddl})
xbs0 sel0 sel0_l vddlc 0 sg13g2_buf_2
xbdw dsw dsw_l vddlc 0 sg13g2_buf_2
xbch chg chg_l vddlc 0 sg13g2_buf_2
vlow low_s 0 0
rsel1 low_s sel1 1k
rsel2 low_s sel2 1k
rsel3 low_s sel3 1k
rd1 low_s d1 1k
rd0 low_s d0 1k
rpd low_s pd 1k

* 10 pF electrode behind 1 kOhm of trace, the others idle
rt0 ch0 e0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce0 e0 0 10p
ce1 e1 0 5p
ce2 e2 0 5p
ce3 e3 0 5p

xmux ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda 0 spurt_mux
xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
xcsen csen_l csen vddlc 0 sg13g2_buf_1
cw_iref iref_p 0 20f
cw_ibb ibias_buf 0 10f
cw_ibc ibias_comp 0 10f

* half the analog supply, the chg_h threshold
rhalf1 vdda half 1meg
rhalf2 half 0 1meg

.control
set num_threads=1
save v(vc) v(e0) v(chg_h) v(half)
tran 1n 5.4u 0 2n

* delay from the midpoint of the controller's chg edge to chg_h
meas tran t_chg_h when v(chg_h)=v(half) rise=1
let t_ls = t_chg_h - 2.08e-6 - 0.25e-9
echo "table ls_delay 0 $&t_ls"

* electrode and vc at the chg_h edge and every 100 ns after it
let step = 0
while step le 30
  let t_after = step * 1e-7
  let t_at = t_chg_h + t_after
  meas tran ve_at find v(e0) at=$&t_at
  meas tran vc_at find v(vc) at=$&t_at
  echo "table start_electrode $&t_after $&ve_at"
  echo "table start_vc $&t_after $&vc_at"
  let step = step + 1
end
.endc
.end
