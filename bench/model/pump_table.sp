* model table: pump current and buffer tracking against vc
.include @HEADER@
.include @NETLIST@
.param charge=1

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

* range code from 3.3 V logic (00 unless the range runs set it), charge enabled after 1 us or held off
.param d1hb=1 d0hb=1
vd1 d1_s 0 {d1hb * vdd}
vd0 d0_s 0 {d0hb * vdd}
rd1 d1_s d1_hb 1k
rd0 d0_s d0_hb 1k
vlogic logic 0 {vdd}
rpdh pd_h 0 1k
rpdhb logic pd_hb 1k
vchg chg_s 0 pwl(0 0 1u 0 1.001u {charge * vdd})
rchg chg_s chg_h 1k

xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f
cw_iref iref_p 0 20f
cw_ibb ibias_buf 0 10f
cw_ibc ibias_comp 0 10f

* vc stepped through an ammeter, each level held 1 us from 2 us on
vvc vcs 0 pwl(0 0.05 1.95u 0.05 2u 0.1 2.95u 0.1 3u 0.2 3.95u 0.2 4u 0.3 4.95u 0.3
+ 5u 0.5 5.95u 0.5 6u 0.75 6.95u 0.75 7u 1.0 7.95u 1.0 8u 1.25 8.95u 1.25
+ 9u 1.5 9.95u 1.5 10u 1.75 10.95u 1.75 11u 1.9 11.95u 1.9 12u 2.0 12.95u 2.0)
vip vcs vc 0

.control
set num_threads=1
save v(vc) v(vcp) i(vip)
let levels = vector(12)
compose levels values 0.05 0.1 0.2 0.3 0.5 0.75 1.0 1.25 1.5 1.75 1.9 2.0

* charging current and tracking with the pump on vc, then tracking with it parked on vcp
foreach state 1 0
  alterparam charge = $state
  reset
  tran 5n 13u
  let level = 0
  while level lt 12
    let t_end = 1.95e-6 + level * 1e-6
    let t_begin = t_end - 0.3e-6
    meas tran i_level avg i(vip) from=$&t_begin to=$&t_end
    meas tran vc_level avg v(vc) from=$&t_begin to=$&t_end
    meas tran vcp_level avg v(vcp) from=$&t_begin to=$&t_end
    let i_pump = -i_level
    let error = vcp_level - vc_level
    let v_now = levels[level]
    if $state eq 1
      echo "table pump $&v_now $&i_pump"
      echo "table tracking_on $&v_now $&error"
    else
      echo "table tracking_off $&v_now $&error"
    end
    let level = level + 1
  end
end

* charging current at range codes 01, 10 and 11
alterparam charge = 1
foreach code 01 10 11
  if $code eq 01
    alterparam d1hb = 1
    alterparam d0hb = 0
  end
  if $code eq 10
    alterparam d1hb = 0
    alterparam d0hb = 1
  end
  if $code eq 11
    alterparam d1hb = 0
    alterparam d0hb = 0
  end
  reset
  tran 5n 13u
  let level = 0
  while level lt 12
    let t_end = 1.95e-6 + level * 1e-6
    let t_begin = t_end - 0.3e-6
    meas tran i_level avg i(vip) from=$&t_begin to=$&t_end
    let i_pump = -i_level
    let v_now = levels[level]
    echo "table pump_$code $&v_now $&i_pump"
    let level = level + 1
  end
end
.endc
.end
