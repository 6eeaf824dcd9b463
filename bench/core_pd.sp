* core_pd: the core in power-down and back, with bench bias currents stepped to zero
.include $ROOT/spice/spurt_core.spice

.param tpd=30u trel=80u

* supplies, each through an ammeter that reads the core alone
vdda vdda_s 0 {vdd}
vidd vdda_s vdda 0
vddl vddl_s 0 {vddl}
vidl vddl_s vddl 0

* bench reference: NMOS outputs like the reference's, mirrored from bench currents that step to zero in
* power-down, their gates then pulled to ground as the reference does; fed from their own supply
vbias vbias 0 {vdd}
iref vbias gref pwl(0 5u {tpd} 5u {tpd+100n} 0 {trel} 0 {trel+100n} 5u)
ibuf vbias gbuf pwl(0 2.5u {tpd} 2.5u {tpd+100n} 0 {trel} 0 {trel+100n} 2.5u)
icmp vbias gcmp pwl(0 2.5u {tpd} 2.5u {tpd+100n} 0 {trel} 0 {trel+100n} 2.5u)
xdref gref gref 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xdbuf gbuf gbuf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xdcmp gcmp gcmp 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xoref iref_p gref 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xobuf ibias_buf gbuf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xocmp ibias_comp gcmp 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsref gref pd_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsbuf gbuf pd_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xscmp gcmp pd_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* power-down from 30 us to 80 us, true and complement through 1 kOhm as from a level shifter
vpd pd_s 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {trel} {vdd} {trel+1n} 0)
rpd pd_s pd_h 1k
vpdb pdb_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {trel} 0 {trel+1n} {vdd})
rpdb pdb_s pd_hb 1k

* VTH
vthsrc vth_s 0 2.0
rth vth_s vth 1k
cth vth 0 10p

* a 22 pF electrode behind 3 kOhm, held near 0.5 V through 100 MOhm
rtrace vc el 3k
cel el 0 22p
rhold el hold 100Meg
vhold hold 0 0.5
.ic v(el)=0.5

* charge for 1.5 us before the power-down and 20 us after the release
vchg chg_s 0 pwl(0 0 10u 0 10.001u {vdd} 11.5u {vdd} 11.501u 0 100u 0 100.001u {vdd} 101.5u {vdd} 101.501u 0)
rchg chg_s chg_h 1k

xcore vc vcp vth iref_p ibias_buf ibias_comp chg_h pd_h pd_hb csen vddl vdda 0 spurt_core
ccsen csen 0 5f

* Inner nets under both names, extracted (xcomp_y) and schematic (xcomp.y): 1 Ohm joins the absent name, a spare
* node, to the net, so that the extracted name reads the net in either netlist
rlink0 xcore.xbuf_b1 xcore.xbuf.b1 1
rlink1 xcore.xbuf_b2 xcore.xbuf.b2 1
rlink2 xcore.xbuf_c1 xcore.xbuf.c1 1
rlink3 xcore.xbuf_c2 xcore.xbuf.c2 1
rlink4 xcore.xbuf_cz1 xcore.xbuf.cz1 1
rlink5 xcore.xbuf_cz2 xcore.xbuf.cz2 1
rlink6 xcore.xbuf_d1 xcore.xbuf.d1 1
rlink7 xcore.xbuf_d2 xcore.xbuf.d2 1
rlink8 xcore.xbuf_fa1 xcore.xbuf.fa1 1
rlink9 xcore.xbuf_fa2 xcore.xbuf.fa2 1
rlink10 xcore.xbuf_nab xcore.xbuf.nab 1
rlink11 xcore.xbuf_pab xcore.xbuf.pab 1
rlink12 xcore.xbuf_swd xcore.xbuf.swd 1
rlink13 xcore.xbuf_tailn xcore.xbuf.tailn 1
rlink14 xcore.xbuf_tailp xcore.xbuf.tailp 1
rlink15 xcore.xbuf_vabn xcore.xbuf.vabn 1
rlink16 xcore.xbuf_vabp xcore.xbuf.vabp 1
rlink17 xcore.xbuf_vbn xcore.xbuf.vbn 1
rlink18 xcore.xbuf_vbnc xcore.xbuf.vbnc 1
rlink19 xcore.xbuf_vbpc xcore.xbuf.vbpc 1
rlink20 xcore.xbuf_vsw xcore.xbuf.vsw 1
rlink21 xcore.xcomp_aok xcore.xcomp.aok 1
rlink22 xcore.xcomp_g1mid xcore.xcomp.g1mid 1
rlink23 xcore.xcomp_g2mid xcore.xcomp.g2mid 1
rlink24 xcore.xcomp_i6mid xcore.xcomp.i6mid 1
rlink25 xcore.xcomp_mid xcore.xcomp.mid 1
rlink26 xcore.xcomp_nbias xcore.xcomp.nbias 1
rlink27 xcore.xcomp_noa xcore.xcomp.noa 1
rlink28 xcore.xcomp_outn xcore.xcomp.outn 1
rlink29 xcore.xcomp_outp xcore.xcomp.outp 1
rlink30 xcore.xcomp_q xcore.xcomp.q 1
rlink31 xcore.xcomp_qb xcore.xcomp.qb 1
rlink32 xcore.xcomp_reset xcore.xcomp.reset 1
rlink33 xcore.xcomp_set xcore.xcomp.set 1
rlink34 xcore.xcomp_tail1 xcore.xcomp.tail1 1
rlink35 xcore.xcomp_tail2 xcore.xcomp.tail2 1
rlink36 xcore.xcomp_tripb xcore.xcomp.tripb 1
rlink37 xcore.xcomp_x2 xcore.xcomp.x2 1
rlink38 xcore.xcomp_y xcore.xcomp.y 1
rlink39 xcore.xcomp_yb xcore.xcomp.yb 1
rlink40 xcore.xpump_d0 xcore.xpump.d0 1
rlink41 xcore.xpump_m0 xcore.xpump.m0 1
rlink42 xcore.xpump_nand_mid xcore.xpump.nand_mid 1
rlink43 xcore.xpump_nb xcore.xpump.nb 1
rlink44 xcore.xpump_ncas xcore.xpump.ncas 1
rlink45 xcore.xpump_pcas xcore.xpump.pcas 1
rlink46 xcore.xpump_s0 xcore.xpump.s0 1
rlink47 xcore.xpump_steer xcore.xpump.steer 1
rlink48 xcore.xpump_steer_b xcore.xpump.steer_b 1
rlink49 xcore.xpump_trip_hb xcore.xpump.trip_hb 1
rlink50 xcore.xpump_x xcore.xpump.x 1

.control
set num_threads=1
tran 10n 110u

* supply currents of the core late in the power-down, and while powered before it
meas tran idda_pd avg i(vidd) from=70u to=79u
meas tran iddl_pd avg i(vidl) from=70u to=79u
meas tran idda_on avg i(vidd) from=25u to=29u
let idda_pd_na = idda_pd*1e9
let iddl_pd_na = iddl_pd*1e9
let idda_on_ua = idda_on*1e6
print idda_pd_na iddl_pd_na idda_on_ua

* charging current into the electrode before and after, from its slope over 1 us
meas tran v1a find v(el) at=10.3u
meas tran v1b find v(el) at=11.3u
meas tran v2a find v(el) at=100.3u
meas tran v2b find v(el) at=101.3u
let ip_before_ua = 22p*(v1b - v1a)/1u*1e6
let ip_after_ua = 22p*(v2b - v2a)/1u*1e6
let ip_change_pct = 100*(ip_after_ua - ip_before_ua)/ip_before_ua

* tracking of vcp to vc while parked, before and after
meas tran vcp1 find v(vcp) at=9.9u
meas tran vc1 find v(vc) at=9.9u
meas tran vcp2 find v(vcp) at=99.9u
meas tran vc2 find v(vc) at=99.9u
let track_before_mv = (vcp1 - vc1)*1e3
let track_after_mv = (vcp2 - vc2)*1e3
meas tran csen_pd max v(csen) from=31u to=79u
let csen_pd_mv = csen_pd*1e3
print ip_before_ua ip_after_ua ip_change_pct track_before_mv track_after_mv csen_pd_mv

* every core net that rests between the rails at 79 us: 0.3 V from vssa and from its own supply.
* Expected here, none of them the input of a logic gate and none on a path from a supply: vc, vcp, vth and
* the nets at their level (xbuf cz1 cz2, xpump x); the diodes of bias chains whose sources are off (xbuf vbn
* vbnc vsw nab vbpc pab, xpump nb ncas pcas, xcomp mid); and the nodes inside stacks that the power-down
* pulls turn off (xbuf d1 swd tailn tailp, xcomp outn outp tail1 tail2, xpump s0).
meas tran vsup find v(vdda) at=79u
meas tran vlow find v(vddl) at=79u
let hi_a = vsup - 0.3
let hi_l = vlow - 0.3
let mid_nodes = 0
echo "power-down: nets between 0.3 V and vdda - 0.3 V at 79 us"
foreach n vc vcp vth iref_p ibias_buf ibias_comp chg_h xcore.trip_h xcore.xbuf_b1 xcore.xbuf_b2 xcore.xbuf_c1 xcore.xbuf_c2 xcore.xbuf_cz1 xcore.xbuf_cz2 xcore.xbuf_d1 xcore.xbuf_d2 xcore.xbuf_fa1 xcore.xbuf_fa2 xcore.xbuf_nab xcore.xbuf_pab xcore.xbuf_swd xcore.xbuf_tailn xcore.xbuf_tailp xcore.xbuf_vabn xcore.xbuf_vabp xcore.xbuf_vbn xcore.xbuf_vbnc xcore.xbuf_vbpc xcore.xbuf_vsw xcore.xcomp_g1mid xcore.xcomp_g2mid xcore.xcomp_mid xcore.xcomp_nbias xcore.xcomp_outn xcore.xcomp_outp xcore.xcomp_q xcore.xcomp_qb xcore.xcomp_reset xcore.xcomp_set xcore.xcomp_tail1 xcore.xcomp_tail2 xcore.xcomp_tripb xcore.xcomp_x2 xcore.xcomp_y xcore.xcomp_yb xcore.xpump_d0 xcore.xpump_m0 xcore.xpump_nand_mid xcore.xpump_nb xcore.xpump_ncas xcore.xpump_pcas xcore.xpump_s0 xcore.xpump_steer xcore.xpump_steer_b xcore.xpump_trip_hb xcore.xpump_x
  meas tran vnode find v($n) at=79u
  if vnode > 0.3 and vnode < hi_a
    echo "mid $n $&vnode"
    let mid_nodes = mid_nodes + 1
  end
end
echo "power-down: vddl-side nets between 0.3 V and vddl - 0.3 V at 79 us"
foreach n csen xcore.xcomp_aok xcore.xcomp_i6mid xcore.xcomp_noa
  meas tran vnode find v($n) at=79u
  if vnode > 0.3 and vnode < hi_l
    echo "mid $n $&vnode"
    let mid_nodes = mid_nodes + 1
  end
end
print mid_nodes
.endc

.end
