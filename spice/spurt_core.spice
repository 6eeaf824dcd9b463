* spurt_core: pump, buffer and comparator
* pd_h is high (vdda) in power-down and pd_hb is its complement, both from a level shifter in the mux

.subckt spurt_core vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda vssa
xpump  iref_p vc vcp chg_h trip_h pd_hb vdda vssa spurt_pump
xbuf   vc vcp vcp ibias_buf pd_h pd_hb vdda vssa spurt_buffer
xcomp  vc vth chg_h trip_h csen ibias_comp pd_h pd_hb vddl vdda vssa spurt_comp
.ends spurt_core
