buffer_block: spurt_buffer follower into a stand-in dump node
* Development bench. The 2.5 uA bias, the 5 uA dump leg and the 5 uA pump are
* bench current sources mirrored through kit devices until spurt_iref and
* spurt_pump land.

.param vin=1.0 iload=10u pump=1

* supplies, the stand-ins get their own so that idd is the buffer alone
vdd vdda 0 {vdd}
vaux vaux 0 {vdd}

* bias sink
ibias ibias 0 2.5u

* electrode behind 1 kOhm
vsrc src 0 {vin} ac 1
rsrc src vinp 1k
cel vinp 0 140p

xdut vinp vout vout ibias vdda 0 spurt_buffer

* dump leg stand-in, cascoded NMOS sink of 5 uA
idump vaux ndg 5u
xnd1 ndb ndb 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xnd2 ndg ndg ndb 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xnd3 ndx ndb 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xnd4 vout ndg ndx 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* pump stand-in, cascoded PMOS source of 5 uA behind a steering switch
ipump pdg 0 5u
xpd1 pdb pdb vaux vaux sg13_hv_pmos w=2u l=4u ng=1 m=1
xpd2 pdg pdg pdb vaux sg13_hv_pmos w=2u l=1u ng=1 m=1
xpd3 pdx pdb vaux vaux sg13_hv_pmos w=2u l=4u ng=1 m=1
xpd4 pdy pdg pdx vaux sg13_hv_pmos w=2u l=1u ng=1 m=1
vsteer steer 0 {(1 - pump) * vdd}
xps vout steer pdy vaux sg13_hv_pmos w=2u l=0.5u ng=1 m=1
cdump vout 0 100f

* bench load, positive draws current out of vout
iload vout 0 {iload}

.control
set num_threads=1

* idle supply current
alterparam iload=0
alterparam pump=0
reset
tran 10n 20u
meas tran idd_avg avg i(vdd) from=15u to=20u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* static tracking over both load signs and both pump states
set track = 0
foreach load 10u -10u
  foreach pmp 0 1
    alterparam iload=$load
    alterparam pump=$pmp
    reset
    dc vsrc 0.05 2.0 0.01
    let err = abs(v(vout) - v(vinp))
    let worst = vecmax(err)
    let worst_mv = worst * 1e3
    echo "load $load pump $pmp: $&worst_mv mV"
    if worst > $track
      set track = "$&worst"
    end
  end
end
let track_mv = $track * 1e3
echo "track_mv = $&track_mv"

* loop gain from the follower, A = H / (1 - H)
set pm_worst = 360
set ugb_worst = 1e12
set a0_worst = 1e6
foreach vdc 0.05 0.5 1.0 1.5 2.0
  foreach load 10u -10u
    alterparam vin=$vdc
    alterparam iload=$load
    alterparam pump=1
    reset
    ac dec 40 10 1g
    let h = v(vout) / v(vinp)
    let a = h / (1 - h)
    let amag = mag(a)
    let aph = 180 / pi * cph(a)
    meas ac fu when amag=1 fall=1
    meas ac phu find aph at=fu
    let pm = 180 + phu
    let a0 = db(amag[0])
    echo "vin $vdc load $load: fu $&fu Hz, pm $&pm deg, a0 $&a0 dB"
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
    if fu < $ugb_worst
      set ugb_worst = "$&fu"
    end
    if a0 < $a0_worst
      set a0_worst = "$&a0"
    end
  end
end
let ugb_mhz = $ugb_worst / 1e6
echo "pm_deg = $pm_worst"
echo "ugb_mhz = $&ugb_mhz"
echo "gain_db = $a0_worst"
.endc
.end
