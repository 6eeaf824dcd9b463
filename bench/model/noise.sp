* model table: comparator input noise and pump current noise
.include @HEADER@
.include @NETLIST@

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

* range code 00 from 3.3 V logic, charge enabled
vlogic logic 0 {vdd}
rd1 logic d1_hb 1k
rd0 logic d0_hb 1k
rpdh pd_h 0 1k
rpdhb logic pd_hb 1k
rchg logic chg_h 1k

* comparator at its threshold, driven from the bench
xiref_c vref iref_c ibias_buf_c ibias_comp_c d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xcomp_side vc_c vcp_c vth iref_c ibias_buf_c ibias_comp_c chg_h pd_h pd_hb csen_c vddl vdda 0 spurt_core
vin_c vc_c 0 dc 2.0 ac 1
ccsen_c csen_c 0 5f

* pump into a held vc through the drawn core, its current read as a voltage across 1 Ohm
* The trip latch holds either state in an operating point while chg_h is high, so a
* 100 Ohm pulldown on its q output holds it clear. It carries only leakage (56 pA at
* ff_hot) in that state, in which the nodeset alone failed at ff_hot. The extracted
* core names the node xcomp_q and the schematic xcomp.q; on the absent name the
* resistor ties a spare node to ground.
xiref_p vref iref_p ibias_buf_p ibias_comp_p d1_hb d0_hb pd_h pd_hb vdda 0 spurt_iref
xpump_side vc_p vcp_p vth_p iref_p ibias_buf_p ibias_comp_p chg_h pd_h pd_hb csen_p vddl vdda 0 spurt_core
vth_p vth_p 0 2.0
vin_p vcs_p 0 dc 1.0 ac 1
vsense vcs_p vc_p 0
hsense isense 0 vsense 1
ccsen_p csen_p 0 5f
rclear_x xpump_side.xcomp_q 0 100
rclear_s xpump_side.xcomp.q 0 100

* lone rppd resistor, to show that the kit's resistors make thermal noise here
irppd 0 rtest dc 10u ac 1
xrtest rtest 0 0 rppd w=0.5u l=40u m=1 b=0


.control
set num_threads=1
op
let r_test = v(rtest) / 10e-6
echo "table rppd_resistance 0 $&r_test"
let ip_noise = -i(vsense)
echo "table noise_pump_current 0 $&ip_noise"

* preamplifier gain, then its output noise over 1 Hz to 10 GHz
ac dec 1 1k 1k
let gain_preamp = mag(v(xcomp_side.xcomp_outp) - v(xcomp_side.xcomp_outn))
echo "table comparator_gain 0 $&gain_preamp"
noise v(xcomp_side.xcomp_outp, xcomp_side.xcomp_outn) vin_c dec 10 1 10g
setplot noise1
let spectrum = onoise_spectrum
let freq = frequency
let k = 0
while k lt length(freq)
  let f_now = freq[k]
  let s_now = spectrum[k]
  echo "table comparator_noise $&f_now $&s_now"
  let k = k + 1
end

* pump output current noise, one point per decade band
noise v(isense) vin_p dec 10 1 1g
setplot noise3
let spectrum = onoise_spectrum
let freq = frequency
let k = 0
while k lt length(freq)
  let f_now = freq[k]
  let s_now = spectrum[k]
  echo "table pump_noise $&f_now $&s_now"
  let k = k + 1
end

* rppd thermal noise at 1 MHz
noise v(rtest) irppd lin 1 1meg 1meg
setplot noise5
let s_rppd = onoise_spectrum
echo "table rppd_noise 1e6 $&s_rppd"
.endc
.end
