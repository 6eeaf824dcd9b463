* spurt_channel under spurt_ctrl, shared by the conversion benches

* Solve with KLU, which gave the same counts 15 % faster on the tt conversion; the decks hold no .noise, which KLU breaks.
.option klu

* supplies: channel pins apart from the controller's interface cells
vdda  vdda  0 {vdd}
vddl  vddl  0 {vddl}
vddlc vddlc 0 {vddl}

* one reference for VTH and VREF
vrefsrc ref 0 2.0
rvth    ref vth 1k
rref1   ref vref 10k
rref2   vref 0 10k
cvth    vth 0 10p
cvref   vref 0 10p

xdut ch0 ch1 ch2 ch3 vref vth sel0 sel1 sel2 sel3 dsw chg d1 d0 pd csen vddl vdda 0 spurt_channel

* count clock and reset
vclk  clk_src 0 pulse(0 {vddl} 10n 0.3n 0.3n 9.7n 20n)
rclk  clk_src clk_a 100
cclk  clk_a 0 5f
vrst  rst_src 0 pwl(0 0 95n 0 95.5n {vddl})
rrst  rst_src rst_a 1k
crst  rst_a 0 5f

* csen into the controller through an interface cell
xcsen csen_l csen vddlc 0 sg13g2_buf_1

* controller
* one threshold, because an unknown between two thresholds is a second posedge in Verilog
.model adc_l adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p
* 500 ps edges into the interface cells, as from the controller's own output cells
.model dac_l dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=500p t_fall=500p
.model tie_hi d_pullup load=1f
.model tie_lo d_pulldown load=1f

ain [clk_a rst_a csen_l] [dclk drst dcsen] adc_l

* range 00, C_ER 4000, all channels enabled, no restart, continuous scanning with no power-down
arng1 drng1 tie_lo
arng0 drng0 tie_lo
acer11 dcer11 tie_hi
acer10 dcer10 tie_hi
acer9  dcer9  tie_hi
acer8  dcer8  tie_hi
acer7  dcer7  tie_hi
acer6  dcer6  tie_lo
acer5  dcer5  tie_hi
acer4  dcer4  tie_lo
acer3  dcer3  tie_lo
acer2  dcer2  tie_lo
acer1  dcer1  tie_lo
acer0  dcer0  tie_lo
aen3 den3 tie_hi
aen2 den2 tie_hi
aen1 den1 tie_hi
aen0 den0 tie_hi
arst drestart tie_lo
amode dsleep_mode tie_lo
areq dscan_request tie_lo
apdn dpower_down tie_lo

actrl [dclk drst dcsen drng1 drng0 dcer11 dcer10 dcer9 dcer8 dcer7 dcer6 dcer5 dcer4 dcer3 dcer2 dcer1 dcer0
+ den3 den2 den1 den0 drestart dsleep_mode dscan_request dpower_down]
+ [ddone dpd dsel3 dsel2 dsel1 dsel0 ddsw dchg dd1 dd0 dcstart dcadr1 dcadr0 dcnt_en dlv dcend dcerr
+ dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dswad1 dswad0] ctrl

* channel inputs through interface cells
aout [dsel3 dsel2 dsel1 dsel0 ddsw dchg dd1 dd0 dpd] [sel3_l sel2_l sel1_l sel0_l dsw_l chg_l d1_l d0_l pd_l] dac_l
xbs3 sel3 sel3_l vddlc 0 sg13g2_buf_2
xbs2 sel2 sel2_l vddlc 0 sg13g2_buf_2
xbs1 sel1 sel1_l vddlc 0 sg13g2_buf_2
xbs0 sel0 sel0_l vddlc 0 sg13g2_buf_2
xbdw dsw  dsw_l  vddlc 0 sg13g2_buf_2
xbch chg  chg_l  vddlc 0 sg13g2_buf_2
xbd1 d1   d1_l   vddlc 0 sg13g2_buf_2
xbd0 d0   d0_l   vddlc 0 sg13g2_buf_2
xbpd pd   pd_l   vddlc 0 sg13g2_buf_2

* controller status, observed only
aobs [ddone dcstart dcadr1 dcadr0 dlv dcend dcerr dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dswad1 dswad0]
+ [done cstart cadr1 cadr0 lv cend cerr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 swad1 swad0] dac_l

.control
set wr_singlescale
set wr_vecnames
* stop when the controller flags the end of the bench, or at the end of the longest record
* The threshold lies above the bridge's undefined level of vddl/2 at every corner.
stop when v(done) > 0.8
tran 5n 40u
wrdata convert_analog.txt v(csen) i(vdda) i(vddl)
linearize cstart cadr1 cadr0 lv cend cerr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 swad1 swad0
wrdata convert_digital.txt cstart cadr1 cadr0 lv cend cerr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 swad1 swad0
.endc

