* model table: charge on vc against voltage with no electrode
.include @HEADER@
.include @NETLIST@
.param charge=1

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

* channel 0 selected with its pin open, reset switch open, range 00
vsel sel_s 0 {vddl}
vlow low_s 0 0
vchg chg_s 0 pwl(0 0 1u 0 1.0005u {charge * vddl})
rsel0 sel_s sel0 1k
rsel1 low_s sel1 1k
rsel2 low_s sel2 1k
rsel3 low_s sel3 1k
rdsw low_s dsw 1k
rd1 low_s d1 1k
rd0 low_s d0 1k
rpd low_s pd 1k
rchg chg_s chg 1k
rt1 ch1 0 1k
rt2 ch2 0 1k
rt3 ch3 0 1k
xmux ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda 0 spurt_mux
xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f
cw_iref iref_p 0 20f
cw_ibb ibias_buf 0 10f
cw_ibc ibias_comp 0 10f

* vc ramped up and back down at 1 V/us, short of the threshold
vvc vcs 0 pwl(0 0 2u 0 3.95u 1.95 5.9u 0)
vic vcs vc 0

.control
set num_threads=1
save v(vc) i(vic)
let levels = vector(20)
compose levels values 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.75 1.0 1.25 1.5 1.75 1.85 1.9 1.93
let slope = 1.95/1.95e-6

* capacitance from the currents at one voltage on the way up and on the way down
* The pump current is the same both ways, so the difference is the charging current alone.
foreach state 1 0
  alterparam charge = $state
  reset
  tran 2n 5.9u 0 5n
  let level = 0
  while level lt 20
    let v_now = levels[level]
    meas tran t_up when v(vc)=$&v_now rise=1
    meas tran t_down when v(vc)=$&v_now fall=1
    meas tran i_up find i(vic) at=$&t_up
    meas tran i_down find i(vic) at=$&t_down
    let c_node = (i_up - i_down) / (2 * slope)
    if $state eq 1
      echo "table charge_on $&v_now $&c_node"
    else
      echo "table charge_off $&v_now $&c_node"
    end
    let level = level + 1
  end
end
.endc
.end
