v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 160 50 0 1 {name=p_ch0 lab=ch0}
C {iopin.sym} 640 50 0 1 {name=p_ch1 lab=ch1}
C {iopin.sym} 1120 50 0 1 {name=p_ch2 lab=ch2}
C {iopin.sym} 1600 50 0 1 {name=p_ch3 lab=ch3}
C {iopin.sym} 3140 -170 0 0 {name=p_vc lab=vc}
C {ipin.sym} 200 -430 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} 680 -430 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} 1160 -430 0 0 {name=p_sel2 lab=sel2}
C {ipin.sym} 1640 -430 0 0 {name=p_sel3 lab=sel3}
C {ipin.sym} 200 460 0 0 {name=p_dsw lab=dsw}
C {ipin.sym} 620 460 0 0 {name=p_chg lab=chg}
C {ipin.sym} 1040 460 0 0 {name=p_d1 lab=d1}
C {ipin.sym} 1460 460 0 0 {name=p_d0 lab=d0}
C {ipin.sym} 1880 460 0 0 {name=p_pd lab=pd}
C {opin.sym} 810 520 0 0 {name=p_chg_h lab=chg_h}
C {opin.sym} 1230 540 0 0 {name=p_d1_hb lab=d1_hb}
C {opin.sym} 1650 540 0 0 {name=p_d0_hb lab=d0_hb}
C {opin.sym} 2070 520 0 0 {name=p_pd_h lab=pd_h}
C {opin.sym} 2070 540 0 0 {name=p_pd_hb lab=pd_hb}
C {iopin.sym} 0 -520 0 1 {name=p_vddl lab=vddl}
C {iopin.sym} 0 -480 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 270 0 1 {name=p_vssa lab=vssa}
N 360 -390 370 -390 {}
N 370 -390 370 -430 {}
N 370 -430 200 -430 {}
N 360 -370 390 -370 {}
N 360 -350 390 -350 {}
N 360 -330 390 -330 {}
N 360 -310 390 -310 {}
N 360 -290 390 -290 {}
N 260 150 260 180 {}
N 260 180 260 270 {}
N 260 -90 260 -170 {}
N 420 -90 420 -170 {}
N 260 -30 260 120 {}
N 420 -30 420 0 {}
N 260 0 420 0 {}
N 160 50 260 50 {}
N 260 -60 280 -60 {}
N 420 -60 400 -60 {}
N 220 -60 200 -60 {}
N 460 -60 480 -60 {}
N 220 150 200 150 {}
N 840 -390 850 -390 {}
N 850 -390 850 -430 {}
N 850 -430 680 -430 {}
N 840 -370 870 -370 {}
N 840 -350 870 -350 {}
N 840 -330 870 -330 {}
N 840 -310 870 -310 {}
N 840 -290 870 -290 {}
N 740 150 740 180 {}
N 740 180 740 270 {}
N 740 -90 740 -170 {}
N 900 -90 900 -170 {}
N 740 -30 740 120 {}
N 900 -30 900 0 {}
N 740 0 900 0 {}
N 640 50 740 50 {}
N 740 -60 760 -60 {}
N 900 -60 880 -60 {}
N 700 -60 680 -60 {}
N 940 -60 960 -60 {}
N 700 150 680 150 {}
N 1320 -390 1330 -390 {}
N 1330 -390 1330 -430 {}
N 1330 -430 1160 -430 {}
N 1320 -370 1350 -370 {}
N 1320 -350 1350 -350 {}
N 1320 -330 1350 -330 {}
N 1320 -310 1350 -310 {}
N 1320 -290 1350 -290 {}
N 1220 150 1220 180 {}
N 1220 180 1220 270 {}
N 1220 -90 1220 -170 {}
N 1380 -90 1380 -170 {}
N 1220 -30 1220 120 {}
N 1380 -30 1380 0 {}
N 1220 0 1380 0 {}
N 1120 50 1220 50 {}
N 1220 -60 1240 -60 {}
N 1380 -60 1360 -60 {}
N 1180 -60 1160 -60 {}
N 1420 -60 1440 -60 {}
N 1180 150 1160 150 {}
N 1800 -390 1810 -390 {}
N 1810 -390 1810 -430 {}
N 1810 -430 1640 -430 {}
N 1800 -370 1830 -370 {}
N 1800 -350 1830 -350 {}
N 1800 -330 1830 -330 {}
N 1800 -310 1830 -310 {}
N 1800 -290 1830 -290 {}
N 1700 150 1700 180 {}
N 1700 180 1700 270 {}
N 1700 -90 1700 -170 {}
N 1860 -90 1860 -170 {}
N 1700 -30 1700 120 {}
N 1860 -30 1860 0 {}
N 1700 0 1860 0 {}
N 1600 50 1700 50 {}
N 1700 -60 1720 -60 {}
N 1860 -60 1840 -60 {}
N 1660 -60 1640 -60 {}
N 1900 -60 1920 -60 {}
N 1660 150 1640 150 {}
N 2420 110 2420 140 {}
N 2420 140 2420 270 {}
N 2420 80 2420 -170 {}
N 2380 110 2360 110 {}
N 2700 -80 2680 -80 {}
N 2700 20 2680 20 {}
N 2700 120 2680 120 {}
N 2700 220 2680 220 {}
N 2740 -110 2740 -170 {}
N 2740 -50 2740 -10 {}
N 2740 50 2740 90 {}
N 2740 150 2740 190 {}
N 2740 -80 2760 -80 {}
N 2740 20 2760 20 {}
N 2740 120 2760 120 {}
N 2740 220 2740 250 {}
N 2740 250 2740 270 {}
N 260 -170 3140 -170 {}
N 360 500 370 500 {}
N 370 500 370 460 {}
N 370 460 200 460 {}
N 360 520 390 520 {}
N 360 540 390 540 {}
N 360 560 390 560 {}
N 360 580 390 580 {}
N 360 600 390 600 {}
N 780 500 790 500 {}
N 790 500 790 460 {}
N 790 460 620 460 {}
N 780 520 810 520 {}
N 780 540 810 540 {}
N 780 560 810 560 {}
N 780 580 810 580 {}
N 780 600 810 600 {}
N 1200 500 1210 500 {}
N 1210 500 1210 460 {}
N 1210 460 1040 460 {}
N 1200 520 1230 520 {}
N 1200 540 1230 540 {}
N 1200 560 1230 560 {}
N 1200 580 1230 580 {}
N 1200 600 1230 600 {}
N 1620 500 1630 500 {}
N 1630 500 1630 460 {}
N 1630 460 1460 460 {}
N 1620 520 1650 520 {}
N 1620 540 1650 540 {}
N 1620 560 1650 560 {}
N 1620 580 1650 580 {}
N 1620 600 1650 600 {}
N 0 270 2740 270 {}
C {spurt_ls.sym} 300 -330 0 0 {name=xsel0}
C {lab_pin.sym} 390 -370 0 1 {name=l1 lab=sel0_h}
C {lab_pin.sym} 390 -350 0 1 {name=l2 lab=sel0_hb}
C {lab_pin.sym} 390 -330 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 390 -310 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 390 -290 0 1 {name=l5 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 2 1 {name=MNT0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -60 0 1 {name=MPT0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 150 0 0 {name=MNR0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 280 -60 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 400 -60 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 200 -60 0 0 {name=l8 lab=sel0_h}
C {lab_pin.sym} 480 -60 0 1 {name=l9 lab=sel0_hb}
C {lab_pin.sym} 200 150 0 0 {name=l10 lab=sel0_hb}
C {spurt_ls.sym} 780 -330 0 0 {name=xsel1}
C {lab_pin.sym} 870 -370 0 1 {name=l11 lab=sel1_h}
C {lab_pin.sym} 870 -350 0 1 {name=l12 lab=sel1_hb}
C {lab_pin.sym} 870 -330 0 1 {name=l13 lab=vddl}
C {lab_pin.sym} 870 -310 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 870 -290 0 1 {name=l15 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -60 2 1 {name=MNT1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -60 0 1 {name=MPT1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=MNR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 760 -60 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 880 -60 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 680 -60 0 0 {name=l18 lab=sel1_h}
C {lab_pin.sym} 960 -60 0 1 {name=l19 lab=sel1_hb}
C {lab_pin.sym} 680 150 0 0 {name=l20 lab=sel1_hb}
C {spurt_ls.sym} 1260 -330 0 0 {name=xsel2}
C {lab_pin.sym} 1350 -370 0 1 {name=l21 lab=sel2_h}
C {lab_pin.sym} 1350 -350 0 1 {name=l22 lab=sel2_hb}
C {lab_pin.sym} 1350 -330 0 1 {name=l23 lab=vddl}
C {lab_pin.sym} 1350 -310 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 1350 -290 0 1 {name=l25 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 2 1 {name=MNT2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 1 {name=MPT2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MNR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1240 -60 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 1360 -60 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1160 -60 0 0 {name=l28 lab=sel2_h}
C {lab_pin.sym} 1440 -60 0 1 {name=l29 lab=sel2_hb}
C {lab_pin.sym} 1160 150 0 0 {name=l30 lab=sel2_hb}
C {spurt_ls.sym} 1740 -330 0 0 {name=xsel3}
C {lab_pin.sym} 1830 -370 0 1 {name=l31 lab=sel3_h}
C {lab_pin.sym} 1830 -350 0 1 {name=l32 lab=sel3_hb}
C {lab_pin.sym} 1830 -330 0 1 {name=l33 lab=vddl}
C {lab_pin.sym} 1830 -310 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1830 -290 0 1 {name=l35 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -60 2 1 {name=MNT3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -60 0 1 {name=MPT3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 150 0 0 {name=MNR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1720 -60 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 1840 -60 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1640 -60 0 0 {name=l38 lab=sel3_h}
C {lab_pin.sym} 1920 -60 0 1 {name=l39 lab=sel3_hb}
C {lab_pin.sym} 1640 150 0 0 {name=l40 lab=sel3_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 110 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2360 110 0 0 {name=l41 lab=dsw_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -80 0 0 {name=MNH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2680 -80 0 0 {name=l42 lab=sel0_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 20 0 0 {name=MNH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2680 20 0 0 {name=l43 lab=sel1_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 120 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2680 120 0 0 {name=l44 lab=sel2_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 220 0 0 {name=MNH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2680 220 0 0 {name=l45 lab=sel3_hb}
C {lab_pin.sym} 2740 -25 0 1 {name=l46 lab=hold1}
C {lab_pin.sym} 2740 75 0 1 {name=l47 lab=hold2}
C {lab_pin.sym} 2740 175 0 1 {name=l48 lab=hold3}
C {lab_pin.sym} 2760 -80 0 1 {name=l49 lab=vssa}
C {lab_pin.sym} 2760 20 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 2760 120 0 1 {name=l51 lab=vssa}
C {spurt_ls.sym} 300 560 0 0 {name=xdsw}
C {lab_pin.sym} 390 520 0 1 {name=l52 lab=dsw_h}
C {lab_pin.sym} 390 540 0 1 {name=l53 lab=dsw_hb}
C {lab_pin.sym} 390 560 0 1 {name=l54 lab=vddl}
C {lab_pin.sym} 390 580 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 390 600 0 1 {name=l56 lab=vssa}
C {spurt_ls.sym} 720 560 0 0 {name=xchg}
C {lab_pin.sym} 810 540 0 1 {name=l57 lab=chg_hb}
C {lab_pin.sym} 810 560 0 1 {name=l58 lab=vddl}
C {lab_pin.sym} 810 580 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 810 600 0 1 {name=l60 lab=vssa}
C {spurt_ls.sym} 1140 560 0 0 {name=xd1}
C {lab_pin.sym} 1230 520 0 1 {name=l61 lab=d1_h}
C {lab_pin.sym} 1230 560 0 1 {name=l62 lab=vddl}
C {lab_pin.sym} 1230 580 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1230 600 0 1 {name=l64 lab=vssa}
C {spurt_ls.sym} 1560 560 0 0 {name=xd0}
C {lab_pin.sym} 1650 520 0 1 {name=l65 lab=d0_h}
C {lab_pin.sym} 1650 560 0 1 {name=l66 lab=vddl}
C {lab_pin.sym} 1650 580 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1650 600 0 1 {name=l68 lab=vssa}
T {MNT0 4u/0.45u ng=2
TG NMOS, under 2 kOhm
with the PMOS at 3.0 V
tt: on, 0.51 kOhm at vc 1.0 V} 220 -155 0 1 0.2 0.2 {}
T {MPT0 8u/0.45u ng=2
TG PMOS carries the
top of the ramp
tt: off at vc 1.0 V} 460 -40 0 0 0.2 0.2 {}
T {MNR0 2u/0.45u
reset, under 1 kOhm
at 3.0 V
tt: off} 272 186 0 0 0.2 0.2 {}
T {MNT1 4u/0.45u ng=2
TG NMOS, under 2 kOhm
with the PMOS at 3.0 V
tt: off} 700 -155 0 1 0.2 0.2 {}
T {MPT1 8u/0.45u ng=2
TG PMOS carries the
top of the ramp
tt: off} 940 -40 0 0 0.2 0.2 {}
T {MNR1 2u/0.45u
reset, under 1 kOhm
at 3.0 V
tt: on, 0.72 kOhm} 752 186 0 0 0.2 0.2 {}
T {MNT2 4u/0.45u ng=2
TG NMOS, under 2 kOhm
with the PMOS at 3.0 V
tt: off} 1180 -155 0 1 0.2 0.2 {}
T {MPT2 8u/0.45u ng=2
TG PMOS carries the
top of the ramp
tt: off} 1420 -40 0 0 0.2 0.2 {}
T {MNR2 2u/0.45u
reset, under 1 kOhm
at 3.0 V
tt: on, 0.72 kOhm} 1232 186 0 0 0.2 0.2 {}
T {MNT3 4u/0.45u ng=2
TG NMOS, under 2 kOhm
with the PMOS at 3.0 V
tt: off} 1660 -155 0 1 0.2 0.2 {}
T {MPT3 8u/0.45u ng=2
TG PMOS carries the
top of the ramp
tt: off} 1900 -40 0 0 0.2 0.2 {}
T {MNR3 2u/0.45u
reset, under 1 kOhm
at 3.0 V
tt: on, 0.72 kOhm} 1712 186 0 0 0.2 0.2 {}
T {MND 2u/0.45u
empties vc and the TG
drains in one cycle
tt: off} 2432 150 0 0 0.2 0.2 {}
T {MNH0 1u/0.45u
holds vc at ground while no channel
is selected, so vc always has a DC
path
tt: off} 2840 -108 0 0 0.2 0.2 {}
T {MNH1 1u/0.45u
stack of four, off whenever one
channel is selected
tt: on} 2840 -8 0 0 0.2 0.2 {}
T {MNH2 1u/0.45u
stack
tt: on} 2840 92 0 0 0.2 0.2 {}
T {MNH3 1u/0.45u
stack
tt: on} 2752 192 0 0 0.2 0.2 {}
T {Input mux} -80 -660 0 0 0.5 0.5 {}
T {Notes give the operating point at tt, 3.3 V, 27 C, with channel 0 selected and vc held at 1.0 V through its pad.} -80 -605 0 0 0.2 0.2 {}
T {Control level shifters} -80 340 0 0 0.4 0.4 {}
N 2040 500 2050 500 {}
N 2050 500 2050 460 {}
N 2050 460 1880 460 {}
N 2040 520 2070 520 {}
N 2040 540 2070 540 {}
N 2040 560 2070 560 {}
N 2040 580 2070 580 {}
N 2040 600 2070 600 {}
C {spurt_ls.sym} 1980 560 0 0 {name=xpd}
C {lab_pin.sym} 2070 560 0 1 {name=l69 lab=vddl}
C {lab_pin.sym} 2070 580 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 2070 600 0 1 {name=l71 lab=vssa}
T {xpd takes power-down
to the reference} 1940 640 0 0 0.2 0.2 {}
