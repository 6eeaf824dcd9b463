* buffer_ac: buffer loop into the dump node, 140 pF selected
.include $ROOT/spice/spurt_channel.spice
* estimated bias-line loads of the channel, read only where the channel is not drawn as one block
.include $ROOT/spice/spurt_channel_wires.spice

.param vin=1.0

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

* ch0 selected, pump parked on vcp, range code 00
vlogic logic 0 {vddl}
rsel0 logic sel0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rdsw dsw 0 1k
rchg chg 0 1k
rd1 d1 0 1k
rd0 d0 0 1k
rpd pd 0 1k

* 140 pF electrode held at vin through its trace, other electrodes empty
vsrc src 0 {vin} ac 1
rsrc src e0 1Meg
ce0 e0 0 140p
rt0 e0 ch0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce1 e1 0 5p
ce2 e2 0 5p
ce3 e3 0 5p

xdut ch0 ch1 ch2 ch3 vref vth sel0 sel1 sel2 sel3 dsw chg d1 d0 pd csen vddl vdda 0 spurt_channel
ccsen csen 0 5f

.control
set pm_worst = 360
foreach level 0.05 0.5 1.0 1.5 2.0
  alterparam vin=$level
  reset
  ac dec 40 100 1g
  let h = v(xdut.vcp) / v(xdut.vc)
  let loop = h / (1 - h)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac fu when loop_mag=1 fall=1
  meas ac phase_fu find loop_deg at=fu
  let pm = 180 + phase_fu
  echo "vc $level: unity gain $&fu Hz, margin $&pm deg"
  wrdata buffer_loop_$level loop_mag loop_deg
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
end
echo "pm_deg = $pm_worst"
.endc
.end
