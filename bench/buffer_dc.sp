* buffer_dc: static tracking of vcp to vc inside spurt_core
.include $ROOT/spice/spurt_core.spice

.param vin=1.0 iload=10u charge=1

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one reference, VTH held above the sweep so that the pump keeps charging
vrefsrc ref 0 3.0
rth1 ref vth 5k
rth2 vth 0 25k
rref1 ref vref 20k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* range code 00, charge enabled after 1 us with the latch clear, or held off
vlogic logic 0 {vdd}
rd1 logic d1_hb 1k
rd0 logic d0_hb 1k
rpdh pd_h 0 1k
rpdhb logic pd_hb 1k
vchg chg_s 0 pwl(0 0 1u 0 1.001u {charge * vdd})
rchg chg_s chg_h 1k

xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

* electrode node stepped by the bench through its trace, each level held 1 us
vvc vcs 0 pwl(
+ 0 0.05
+ 2.95u 0.05
+ 3u 0.1
+ 3.95u 0.1
+ 4u 0.2
+ 4.95u 0.2
+ 5u 0.3
+ 5.95u 0.3
+ 6u 0.5
+ 6.95u 0.5
+ 7u 0.75
+ 7.95u 0.75
+ 8u 1.0
+ 8.95u 1.0
+ 9u 1.25
+ 9.95u 1.25
+ 10u 1.5
+ 10.95u 1.5
+ 11u 1.75
+ 11.95u 1.75
+ 12u 2.0
+ 12.95u 2.0)
rtrace vcs vc 1k
cel vc 0 10p

* test load on the dump node, positive draws current out of vcp
iload vcp 0 {iload}

.control
set track = 0
foreach load 10u -10u
  foreach state 1 0
    alterparam iload=$load
    alterparam charge=$state
    reset
    tran 10n 13u
    let err = abs(v(vcp) - v(vc))
    let worst = 0
    let level = 0
    while level lt 11
      let settled = 2.95e-6 + level * 1e-6
      meas tran e_level find err at=$&settled
      if e_level gt worst
        let worst = e_level
      end
      let level = level + 1
    end
    let steer = v(xcore.xpump.steer)
    meas tran steer_end find steer at=12.9u
    let worst_mv = worst * 1e3
    echo "load $load charge $state: $&worst_mv mV, steer $&steer_end V"
    if worst gt $track
      set track = "$&worst"
    end
  end
end
let track_mv = $track * 1e3
echo "track_mv = $&track_mv"
.endc
.end
