* spurt_core: pump, buffer and comparator

.subckt spurt_core vc vcp vth iref_p ibias_buf ibias_comp chg_h csen vddl vdda vssa
xpump  iref_p vc vcp chg_h trip_h vdda vssa spurt_pump
xbuf   vc vcp vcp ibias_buf vdda vssa spurt_buffer
xcomp  vc vth chg_h trip_h csen ibias_comp vddl vdda vssa spurt_comp
.ends spurt_core
