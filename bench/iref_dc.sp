iref currents at each range code

* supplies and bench reference
vsup vdda 0 {vdd}
vdut vdda vdut 0
vrefsrc ref 0 2.0
rvth ref vth 1k
rref1 ref vref 10k
rref2 vref 0 10k
cvref vref 0 10p
cvth vth 0 10p

* range code, bit high selects the resistor
.param bit1=0 bit0=0
vd1 d1s 0 {vdd*(1-bit1)}
rd1 d1s d1_hb 1k
vd0 d0s 0 {vdd*(1-bit0)}
rd0 d0s d0_hb 1k

* pump master diode and bias diodes
* These diodes stand in for spurt_core until it is available.
xpump ipn ipn vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=1
cpump ipn 0 100f
vip ipn iref_p 0
xbuf ibn ibn vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
vib ibn ibias_buf 0
xcomp icn icn vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
vic icn ibias_comp 0

xdut vref iref_p ibias_buf ibias_comp d1_hb d0_hb vdut 0 spurt_iref

* replica of R1 at exactly 1.0 V
* It gives VREF / R_T at the corner's sheet resistance and temperature, so the
* error figures leave out the rppd spread.
vrep rep 0 1.0
xrep1 rep repm 0 rppd w=0.5u l=196.6u m=1 b=0
xrep2 repm 0 0 rppd w=0.5u l=196.6u m=1 b=0

.control
* code 00
op
let iref00_ua = i(vip)*1e6
let err00_pct = 100*(-i(vip)/i(vrep) - 1)
let ibias_buf_ua = i(vib)*1e6
let ibias_comp_ua = i(vic)*1e6
let icell_ua = i(vdut)*1e6
let itotal_ua = (i(vdut) + i(vip) + i(vib) + i(vic))*1e6
print iref00_ua err00_pct ibias_buf_ua ibias_comp_ua icell_ua itotal_ua

* code 01
alterparam bit0=1
reset
op
let iref01_ua = i(vip)*1e6
let err01_pct = 100*(-i(vip)*3/(2*i(vrep)) - 1)
print iref01_ua err01_pct

* code 10
alterparam bit0=0
alterparam bit1=1
reset
op
let iref10_ua = i(vip)*1e6
let err10_pct = 100*(-i(vip)*4/(2*i(vrep)) - 1)
print iref10_ua err10_pct

* code 11
alterparam bit0=1
reset
op
let iref11_ua = i(vip)*1e6
let err11_pct = 100*(-i(vip)*5/(2*i(vrep)) - 1)
print iref11_ua err11_pct
.endc
.end
