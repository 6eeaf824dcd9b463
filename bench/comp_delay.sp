comparator delay through the trip latch

.param slope=1e6
.param rin=3k cin=140p
.param tstart=200n
.param tau={rin*cin}

* supplies
vdda vdda_src 0 {vdd}
vidd vdda_src vdda 0
vddl vddl 0 {vddl}

* bench reference
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvth vth 0 10p
cvref vref 0 10p

* comparator bias from spurt_iref at range code 00, powered up, outside the idd ammeter
* Kit-device diodes stand in for the pump master and the buffer bias that spurt_core would put on its other outputs.
vbhi bhi_src 0 {vdd}
rbhi bhi_src bhi 1k
rblo blo 0 1k
xiref vref iref ibuf ibias bhi bhi blo bhi vdda_src 0 spurt_iref
xpm iref iref vdda_src vdda_src sg13_hv_pmos w=8u l=4u ng=1 m=1
xbm ibuf ibuf vdda_src vdda_src sg13_hv_pmos w=2u l=4u ng=1 m=1

* vinp ramp
* The source steps by slope*tau as the ramp starts, so the 140 pF node ramps with no lag.
* It starts 0.1 V below the threshold, or 1 us of ramp below it on slopes under 0.1 V/us,
* where the preamplifier is already saturated low either way.
.param vstart={2.0 - min(0.1, slope*1u)}
vramp src 0 pwl(0 {vstart} {tstart} {vstart} {tstart+1n} {vstart+slope*(tau+1n)} {tstart+1n+2/slope} {vstart+slope*(tau+1n+2/slope)})
rin src vinp {rin}
cin vinp 0 {cin}

* charge enable
vchg chg_src 0 pulse(0 {vdd} 50n 1n 1n 1 2)
rchg chg_src chg_h 1k

* device under test
xdut vinp vth chg_h trip_h csen ibias 0 vdda vddl vdda 0 spurt_comp

* steering gate and logic load
xsteer steer trip_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
csteer steer 0 1f
xload loadout csen vddl 0 sg13g2_buf_1
cloadout loadout 0 2f

* trip sequence
* A 5 uA pump charges 22 pF behind 3 kOhm and stops when trip_h rises, so vc falls back by 15 mV.
vdda_seq vdda_seq 0 {vdd}
xiref_seq vref iref_seq ibuf_seq ibias_seq bhi bhi blo bhi vdda_seq 0 spurt_iref
xpm_seq iref_seq iref_seq vdda_seq vdda_seq sg13_hv_pmos w=8u l=4u ng=1 m=1
xbm_seq ibuf_seq ibuf_seq vdda_seq vdda_seq sg13_hv_pmos w=2u l=4u ng=1 m=1
vchg_seq chg_seq_src 0 pulse(0 {vdd} 100n 1n 1n 2.4u 10u)
rchg_seq chg_seq_src chg_seq 1k
bpump 0 vc_seq i=5u*max(0, min(1, v(chg_seq)/{vdd}))*max(0, min(1, 1 - v(trip_seq)/{vdd}))
cvc_seq vc_seq 0 0.3p
rtrace_seq vc_seq el_seq 3k
cel_seq el_seq 0 22p
xseq vc_seq vth chg_seq trip_seq csen_seq ibias_seq 0 vdda_seq vddl vdda_seq 0 spurt_comp
xsteer_seq steer_seq trip_seq 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
csteer_seq steer_seq 0 1f
xload_seq loadout_seq csen_seq vddl 0 sg13g2_buf_1
cloadout_seq loadout_seq 0 2f
* Start the electrode at 1.8 V through 1 GOhm, which leaks under 0.3 nA while charging.
vstart_seq start_seq 0 1.8
rstart_seq start_seq el_seq 1g

* noise at the trip point
vdda_noise vdda_noise 0 {vdd}
xiref_noise vref iref_noise ibuf_noise ibias_noise bhi bhi blo bhi vdda_noise 0 spurt_iref
xpm_noise iref_noise iref_noise vdda_noise vdda_noise sg13_hv_pmos w=8u l=4u ng=1 m=1
xbm_noise ibuf_noise ibuf_noise vdda_noise vdda_noise sg13_hv_pmos w=2u l=4u ng=1 m=1
vnoise vinp_noise 0 dc 2.0 ac 1
vinn_noise vinn_noise 0 dc 2.0
xnoise vinp_noise vinn_noise 0 trip_noise csen_noise ibias_noise 0 vdda_noise vddl vdda_noise 0 spurt_comp


.control
set num_threads=1
save v(vinp) v(vth) v(csen) v(vddl) i(vidd) v(csen_seq) v(vc_seq) v(trip_seq)

* delay at each slope
* Full scale (4095 counts) is 0.0244 V/us at every range code, so the table starts below it.
let slopes = vector(6)
let delays = vector(6)
let slopes[0] = 0.02e6
let slopes[1] = 0.025e6
let slopes[2] = 0.1e6
let slopes[3] = 0.3e6
let slopes[4] = 1e6
let slopes[5] = 1.5e6
let k = 0
while k < 6
  let slope_now = slopes[k]
  alterparam slope = $&slope_now
  reset
  let lead = 0.1
  if slope_now lt 0.1e6
    let lead = slope_now*1e-6
  end
  let t_stop = 200n + lead/slope_now + 400n
  tran 0.2n $&t_stop 0 0.5n
  let t_cross = -1
  let t_csen = -1
  let csen_half = 0.5*v(vddl)[0]
  meas tran t_cross when v(vinp)=v(vth) rise=1
  meas tran t_csen when v(csen)=$&csen_half rise=1
  if t_cross gt 0 and t_csen gt 0
    let delays[k] = (t_csen - t_cross)*1e9
  else
    echo "missing crossing or csen edge at slope $&slope_now"
    let delays[k] = 1e3
  end
  let k = k + 1
end

* idle supply current, before the last ramp starts
meas tran idd_avg avg i(vidd) from=100n to=190n
let idd_ua = idd_avg*1e6

let delay_s0p02_ns = delays[0]
let delay_s0p025_ns = delays[1]
let delay_s0p1_ns = delays[2]
let delay_s0p3_ns = delays[3]
let delay_ns = delays[4]
let delay_s1p5_ns = delays[5]
let dspread_ns = maximum(delays) - minimum(delays)
print delay_ns delay_s0p02_ns delay_s0p025_ns delay_s0p1_ns delay_s0p3_ns delay_s1p5_ns dspread_ns idd_ua

* rising csen edges over the trip sequence
alterparam slope = 1e6
reset
tran 0.2n 3.5u 0 0.5n
let csen_high = v(csen_seq) gt 0.5*v(vddl)[0]
let points = length(csen_high)
let rises = csen_high[1,points-1] gt csen_high[0,points-2]
let edges = mean(rises)*(points-1)
meas tran vc_peak max v(vc_seq)
meas tran vc_parked find v(vc_seq) at=2.45u
meas tran csen_end find v(csen_seq) at=3.4u
let fallback_mv = (vc_peak - vc_parked)*1e3
print edges fallback_mv

* input-referred noise, preamplifier output over its bandwidth
* Take the preamplifier gain from an ac point first, because the noise plots lose the spectra.
ac dec 1 1k 1k
let gain_preamp = mag(v(xnoise.outp)-v(xnoise.outn))
set gain_preamp = "$&gain_preamp"
noise v(xnoise.outp, xnoise.outn) vnoise dec 20 1k 10g
let noise_uv = 1e6*onoise_total/$gain_preamp
print noise_uv
.endc
.end
