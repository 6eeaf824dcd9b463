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

* range code, C_ER and channel enables from the deck's parameters rng, c_er and chan_en
* The host's power-down is held for the first microsecond where host_pd is 1.
* No restart, and continuous scanning.
vrng1 rng1_a 0 {vddl * (floor(rng / 2) - 2 * floor(rng / 4))}
vrng0 rng0_a 0 {vddl * (floor(rng / 1) - 2 * floor(rng / 2))}
vcer11 cer11_a 0 {vddl * (floor(c_er / 2048) - 2 * floor(c_er / 4096))}
vcer10 cer10_a 0 {vddl * (floor(c_er / 1024) - 2 * floor(c_er / 2048))}
vcer9 cer9_a 0 {vddl * (floor(c_er / 512) - 2 * floor(c_er / 1024))}
vcer8 cer8_a 0 {vddl * (floor(c_er / 256) - 2 * floor(c_er / 512))}
vcer7 cer7_a 0 {vddl * (floor(c_er / 128) - 2 * floor(c_er / 256))}
vcer6 cer6_a 0 {vddl * (floor(c_er / 64) - 2 * floor(c_er / 128))}
vcer5 cer5_a 0 {vddl * (floor(c_er / 32) - 2 * floor(c_er / 64))}
vcer4 cer4_a 0 {vddl * (floor(c_er / 16) - 2 * floor(c_er / 32))}
vcer3 cer3_a 0 {vddl * (floor(c_er / 8) - 2 * floor(c_er / 16))}
vcer2 cer2_a 0 {vddl * (floor(c_er / 4) - 2 * floor(c_er / 8))}
vcer1 cer1_a 0 {vddl * (floor(c_er / 2) - 2 * floor(c_er / 4))}
vcer0 cer0_a 0 {vddl * (floor(c_er / 1) - 2 * floor(c_er / 2))}
ven3 en3_a 0 {vddl * (floor(chan_en / 8) - 2 * floor(chan_en / 16))}
ven2 en2_a 0 {vddl * (floor(chan_en / 4) - 2 * floor(chan_en / 8))}
ven1 en1_a 0 {vddl * (floor(chan_en / 2) - 2 * floor(chan_en / 4))}
ven0 en0_a 0 {vddl * (floor(chan_en / 1) - 2 * floor(chan_en / 2))}
vhost_pd host_pd_a 0 pwl(0 {host_pd * vddl} 1u {host_pd * vddl} 1.0005u 0)
aset [rng1_a rng0_a cer11_a cer10_a cer9_a cer8_a cer7_a cer6_a cer5_a
+ cer4_a cer3_a cer2_a cer1_a cer0_a en3_a en2_a en1_a en0_a host_pd_a]
+ [drng1 drng0 dcer11 dcer10 dcer9 dcer8 dcer7 dcer6 dcer5
+ dcer4 dcer3 dcer2 dcer1 dcer0 den3 den2 den1 den0 dpower_down] adc_l
arst drestart tie_lo
amode dsleep_mode tie_lo
areq dscan_request tie_lo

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

