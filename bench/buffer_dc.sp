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

* range code 00, charge enabled after 2 us with the latch clear, or held off
vlogic logic 0 {vdd}
rd1 logic d1_hb 1k
rd0 logic d0_hb 1k
vchg chg_s 0 pwl(0 0 2u 0 2.001u {charge * vdd})
rchg chg_s chg_h 1k

xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb vdda 0 spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h csen vddl vdda 0 spurt_core
ccsen csen 0 5f

* electrode node stepped by the bench through its trace, each level held 2 us
vvc vcs 0 pwl(
+ 0 0.05
+ 3u 0.05
+ 4.95u 0.05
+ 5u 0.1
+ 6.95u 0.1
+ 7u 0.2
+ 8.95u 0.2
+ 9u 0.3
+ 10.95u 0.3
+ 11u 0.5
+ 12.95u 0.5
+ 13u 0.75
+ 14.95u 0.75
+ 15u 1.0
+ 16.95u 1.0
+ 17u 1.25
+ 18.95u 1.25
+ 19u 1.5
+ 20.95u 1.5
+ 21u 1.75
+ 22.95u 1.75
+ 23u 2.0
+ 24.95u 2.0)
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
    tran 10n 25u
    let err = abs(v(vcp) - v(vc))
    let worst = 0
    let level = 0
    while level lt 11
      let settled = 4.95e-6 + level * 2e-6
      meas tran e_level find err at=$&settled
      if e_level gt worst
        let worst = e_level
      end
      let level = level + 1
    end
    let steer = v(xcore.xpump.steer)
    meas tran steer_end find steer at=24.9u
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
