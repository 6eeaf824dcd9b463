* model table: transmission-gate resistance at the threshold
.include @HEADER@
.include @NETLIST@

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* channel 0 selected, reset switch open
vsel sel_s 0 {vddl}
vlow low_s 0 0
rsel0 sel_s sel0 1k
rsel1 low_s sel1 1k
rsel2 low_s sel2 1k
rsel3 low_s sel3 1k
rdsw low_s dsw 1k
rchg low_s chg 1k
rd1 low_s d1 1k
rd0 low_s d0 1k
rpd low_s pd 1k
rt1 ch1 0 1k
rt2 ch2 0 1k
rt3 ch3 0 1k
xmux ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda 0 spurt_mux

* 10 mV across the gate at VTH
vvc vc 0 2.0
vch ch_s 0 2.01
vich ch_s ch0 0

.control
set num_threads=1
op
let r_tg = 0.01 / i(vich)
echo "table tg_resistance 2.0 $&r_tg"
.endc
.end
