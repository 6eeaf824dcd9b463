* comp_unpowered: csen while vdda is absent and vddl is up, then through the vdda ramp and one trip
.include $ROOT/spice/spurt_core.spice

.param toff=3u tramp=10u
* pd_ramp = 1 holds power-down through the ramp until 16 us, as a controller would at power-up
.param pd_ramp=0

* vddl at its corner value; vdda held at 0 V through 10 Ohm and 100 pF, then ramped to the corner supply
vddl vddl 0 {vddl}
vsup vsup 0 pwl(0 0 {toff} 0 {toff+tramp} {vdd})
rsup vsup vdda 10
cdec vdda 0 100p

* bench reference currents, which start with vdda between 1.5 V and 2.5 V as the reference would, into NMOS
* outputs like the reference's, fed from their own supply
vbias vbias 0 {vdd}
iref vbias gref pwl(0 0 {toff+tramp*1.5/vdd} 0 {toff+tramp*2.5/vdd} 5u)
ibuf vbias gbuf pwl(0 0 {toff+tramp*1.5/vdd} 0 {toff+tramp*2.5/vdd} 2.5u)
icmp vbias gcmp pwl(0 0 {toff+tramp*1.5/vdd} 0 {toff+tramp*2.5/vdd} 2.5u)
rgref gref 0 100Meg
rgbuf gbuf 0 100Meg
rgcmp gcmp 0 100Meg
xdref gref gref 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xdbuf gbuf gbuf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xdcmp gcmp gcmp 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xoref iref_p gref 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xobuf ibias_buf gbuf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xocmp ibias_comp gcmp 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* VTH from outside, present throughout
vthsrc vth_s 0 2.0
rth vth_s vth 1k
cth vth 0 10p

* power-down through the mux's level shifter on vdda: off, or held from 1.2 V logic until 16 us
vpd pd_s 0 pwl(0 {pd_ramp*vddl} 16u {pd_ramp*vddl} 16.0005u 0)
rpd pd_s pd 1k
xpd pd pd_h pd_hb vddl vdda 0 spurt_ls

* charge off until 20 us, then on for 5 us
vchg chg_s 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
rchg chg_s chg_h 1k

* a 5 pF electrode behind 3 kOhm, discharged
rtrace vc el 3k
cel el 0 5p
rhold el 0 100Meg

xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core

* the controller's input, on its own vddl source
vddl_load vddl_load 0 {vddl}
xload csen_load csen vddl_load 0 sg13g2_buf_1
cload csen_load 0 2f

* The sense node under both names, extracted (xcomp_noa) and schematic (xcomp.noa): 1 Ohm joins the absent
* name, a spare node, to the net
rlink xcore.xcomp_noa xcore.xcomp.noa 1

.control
set num_threads=1

* first with power-down off throughout, then with it held through the ramp
foreach hold 0 1
  alterparam pd_ramp = $hold
  reset
  tran 5n 27u 0 5n
  let vl = v(vddl)[0]

  * highest csen while vdda is below 1 V, highest vdda while held off, and highest csen over the rest of the ramp
  meas tran t_1v when v(vdda)=1.0 rise=1
  meas tran csen_off max v(csen) from=0 to=$&t_1v
  meas tran vdda_off max v(vdda) from=0 to=3u
  meas tran csen_rest max v(csen) from=$&t_1v to=16u
  meas tran vdda_release find v(vdda) when v(xcore.xcomp_noa)=0.6 fall=1

  * after the ramp: one rising edge, csen high at the end of the charge and low after it
  let csen_high = v(csen) gt 0.5*vl
  let points = length(csen_high)
  let rises = csen_high[1,points-1] gt csen_high[0,points-2]
  let edges = mean(rises)*(points-1)
  meas tran csen_trip find v(csen) at=24.9u
  meas tran csen_clear find v(csen) at=26.9u
  if $hold eq 0
    let csen_unpowered_mv = csen_off*1e3
    let csen_unpowered_pct = 100*csen_off/vl
    let vdda_off_mv = vdda_off*1e3
    let csen_ramp_mv = csen_rest*1e3
    let vdda_release_v = vdda_release
    let edges_run = edges
    print csen_unpowered_mv csen_unpowered_pct vdda_off_mv vdda_release_v csen_ramp_mv edges_run
  else
    let csen_unpowered_pd_mv = csen_off*1e3
    let csen_ramp_pd_mv = csen_rest*1e3
    let edges_after = edges
    let csen_trip_v = csen_trip
    let csen_clear_mv = csen_clear*1e3
    print csen_unpowered_pd_mv csen_ramp_pd_mv edges_after csen_trip_v csen_clear_mv
  end
end
.endc

.end
