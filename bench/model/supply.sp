* model table: channel supply current while converting and in power-down
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/spurt_channel.spice
.include @ROOT@/spice/spurt_channel_wires.spice

* supplies, each through its own ammeter
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one reference for VTH and VREF
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* channel 0 converts a 40 pF electrode from 1 us, range 00; at 20 us the controller's
* order returns (sel0, chg low, DSW high) and pd rises half a microsecond later, from 1.2 V logic
vlow low_s 0 0
vsel sel_s 0 pwl(0 0 1u 0 1.0005u {vddl} 20u {vddl} 20.0005u 0)
vdsw dsw_s 0 pwl(0 {vddl} 1u {vddl} 1.0005u 0 20u 0 20.0005u {vddl})
vchg chg_s 0 pwl(0 0 2u 0 2.0005u {vddl} 20u {vddl} 20.0005u 0)
vpd pd_s 0 pwl(0 0 20.5u 0 20.5005u {vddl})
rsel0 sel_s sel0 1k
rsel1 low_s sel1 1k
rsel2 low_s sel2 1k
rsel3 low_s sel3 1k
rdsw dsw_s dsw 1k
rchg chg_s chg 1k
rd1 low_s d1 1k
rd0 low_s d0 1k
rpd pd_s pd 1k
rt0 ch0 e0 1k
ce0 e0 0 40p
rt1 ch1 0 1k
rt2 ch2 0 1k
rt3 ch3 0 1k
xdut ch0 ch1 ch2 ch3 vref vth sel0 sel1 sel2 sel3 dsw chg d1 d0 pd csen vddl vdda 0 spurt_channel
ccsen csen 0 5f

.control
set num_threads=1
save i(vdda) i(vddl)
tran 20n 60u 0 50n
let supply = -(i(vdda) + i(vddl))

* awake while the pump charges the electrode (vc reaches VTH near 18 us), asleep over the last 10 us
meas tran idd_awake avg supply from=4u to=16u
meas tran idd_sleep avg supply from=50u to=60u
echo "table supply_awake 0 $&idd_awake"
echo "table supply_sleep 0 $&idd_sleep"
.endc
.end
