* spurt_channel: mux, reference and core

.subckt spurt_channel ch0 ch1 ch2 ch3 vref vth sel0 sel1 sel2 sel3 dsw chg d1 d0 pd csen vddl vdda vssa
xmux  ch0 ch1 ch2 ch3 vc sel0 sel1 sel2 sel3 dsw chg d1 d0 pd chg_h d1_hb d0_hb pd_h pd_hb vddl vdda vssa spurt_mux
xiref vref iref_p ibias_buf ibias_comp d1_hb d0_hb pd_h pd_hb vdda vssa spurt_iref
xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda vssa spurt_core
.ends spurt_channel
