* spurt_channel: mux, reference and core

.subckt spurt_channel ch0 ch1 ch2 ch3 vref vth sel0 sel1 sel2 sel3 dsw chg d1 d0 csen vddl vdda vssa
xmux  ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 chg_h d1_hb d0_hb vddl vdda vssa spurt_mux
xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb vdda vssa spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h vssa vdda csen vddl vdda vssa spurt_core
.ends spurt_channel
