v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -1200 0 0 {name=p1 lab=vref}
C {iopin.sym} -900 -1160 0 0 {name=p2 lab=iref_p}
C {iopin.sym} -900 -1120 0 0 {name=p3 lab=ibias_buf}
C {iopin.sym} -900 -1080 0 0 {name=p4 lab=ibias_comp}
C {ipin.sym} -900 -1040 0 0 {name=p5 lab=d1_hb}
C {ipin.sym} -900 -1000 0 0 {name=p6 lab=d0_hb}
C {iopin.sym} -900 -960 0 0 {name=p7 lab=vdda}
C {iopin.sym} -900 -920 0 0 {name=p8 lab=vssa}
T {Bias core} -400 -1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -1000 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -420 -1000 0 0 {name=l2 lab=vn}
C {lab_pin.sym} -380 -970 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} -380 -1000 0 1 {name=l4 lab=vssa}
T {unit 4u/4u, about 1.2 uA, moderate inversion} -430 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -1000 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -1030 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 20 -1000 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 60 -970 0 1 {name=l7 lab=deg}
C {lab_pin.sym} 60 -1000 0 1 {name=l8 lab=vssa}
T {K = 4 with M3 to M5} 10 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -1000 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -1030 0 1 {name=l9 lab=vp}
C {lab_pin.sym} 460 -1000 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 500 -970 0 1 {name=l11 lab=deg}
C {lab_pin.sym} 500 -1000 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -1000 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -1030 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 900 -1000 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 940 -970 0 1 {name=l15 lab=deg}
C {lab_pin.sym} 940 -1000 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -1000 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1030 0 1 {name=l17 lab=vp}
C {lab_pin.sym} 1340 -1000 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 1380 -970 0 1 {name=l19 lab=deg}
C {lab_pin.sym} 1380 -1000 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/rppd.sym} 1800 -1000 0 0 {name=R0 w=0.5u l=140u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -1030 0 1 {name=l21 lab=deg}
C {lab_pin.sym} 1800 -970 0 1 {name=l22 lab=vssa}
T {about 72k, sets the core current} 1770 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -1000 0 0 {name=M6 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -970 0 1 {name=l23 lab=vn}
C {lab_pin.sym} 2220 -1000 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 2260 -1030 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2260 -1000 0 1 {name=l26 lab=vdda}
T {long L holds the 1:1 mirror against vdda} 2210 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -1000 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -970 0 1 {name=l27 lab=vp}
C {lab_pin.sym} 2660 -1000 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 2700 -1030 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 2700 -1000 0 1 {name=l30 lab=vdda}
T {Start-up} -400 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -740 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -710 0 1 {name=l31 lab=start}
C {lab_pin.sym} -420 -740 0 0 {name=l32 lab=vp}
C {lab_pin.sym} -380 -770 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} -380 -740 0 1 {name=l34 lab=vdda}
T {copies the core current and pulls start to vdda} -430 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -740 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -710 0 1 {name=l35 lab=vn}
C {lab_pin.sym} 20 -740 0 0 {name=l36 lab=start}
C {lab_pin.sym} 60 -770 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 60 -740 0 1 {name=l38 lab=vdda}
T {kicks vn while start is low, off once started} 10 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -740 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -770 0 1 {name=l39 lab=start}
C {lab_pin.sym} 480 -710 0 1 {name=l40 lab=vssa}
T {about 0.6 pF, holds start low during the ramp} 450 -690 0 0 0.2 0.2 {}
T {Bias outputs} -400 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -480 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -510 0 1 {name=l41 lab=ibias_buf}
C {lab_pin.sym} -420 -480 0 0 {name=l42 lab=vn}
C {lab_pin.sym} -380 -450 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} -380 -480 0 1 {name=l44 lab=vssa}
T {two units per output, 2.5 uA} -430 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -480 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -510 0 1 {name=l45 lab=ibias_buf}
C {lab_pin.sym} 20 -480 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 60 -450 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 60 -480 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -480 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -510 0 1 {name=l49 lab=ibias_comp}
C {lab_pin.sym} 460 -480 0 0 {name=l50 lab=vn}
C {lab_pin.sym} 500 -450 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 500 -480 0 1 {name=l52 lab=vssa}
T {two units per output, 2.5 uA} 450 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -480 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -510 0 1 {name=l53 lab=ibias_comp}
C {lab_pin.sym} 900 -480 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 940 -450 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 940 -480 0 1 {name=l56 lab=vssa}
T {Op-amp} -400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -220 0 0 {name=M14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -190 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -420 -220 0 0 {name=l58 lab=vp}
C {lab_pin.sym} -380 -250 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} -380 -220 0 1 {name=l60 lab=vdda}
T {tail equal to the core current} -430 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -220 0 0 {name=M15 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -190 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 20 -220 0 0 {name=l62 lab=vref}
C {lab_pin.sym} 60 -250 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 60 -220 0 1 {name=l64 lab=vdda}
T {W/L 1/4 keeps the tail high for output headroom, n-well at vdda} 10 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -220 0 0 {name=M16 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -190 0 1 {name=l65 lab=gate}
C {lab_pin.sym} 460 -220 0 0 {name=l66 lab=force}
C {lab_pin.sym} 500 -250 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 500 -220 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -220 0 0 {name=M17 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -250 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 900 -220 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 940 -190 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 940 -220 0 1 {name=l72 lab=vssa}
T {long L for gain and offset} 890 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -220 0 0 {name=M18 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 1340 -220 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 1380 -190 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1380 -220 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1800 -220 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -250 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 1800 -190 0 1 {name=l78 lab=vssa}
T {about 0.6 pF, dominant pole near 500 kHz unity gain} 1770 -170 0 0 0.2 0.2 {}
T {Pass device and R_T} -400 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 40 0 0 {name=M19 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 10 0 1 {name=l79 lab=iref_p}
C {lab_pin.sym} -420 40 0 0 {name=l80 lab=gate}
C {lab_pin.sym} -380 70 0 1 {name=l81 lab=force}
C {lab_pin.sym} -380 40 0 1 {name=l82 lab=vssa}
T {wide for a low gate voltage at 5 uA} -430 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 40 0 0 {name=R1A w=0.5u l=196.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 10 0 1 {name=l83 lab=force}
C {lab_pin.sym} 40 70 0 1 {name=l84 lab=tap1}
T {100k units, 385 squares each} 10 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 40 0 0 {name=R1B w=0.5u l=196.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 10 0 1 {name=l85 lab=tap1}
C {lab_pin.sym} 480 70 0 1 {name=l86 lab=tap2}
C {sg13g2_pr/rppd.sym} 920 40 0 0 {name=R2A w=0.5u l=196.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 10 0 1 {name=l87 lab=tap2}
C {lab_pin.sym} 920 70 0 1 {name=l88 lab=tap3}
C {sg13g2_pr/rppd.sym} 1360 40 0 0 {name=R2B w=0.5u l=196.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 10 0 1 {name=l89 lab=tap3}
C {lab_pin.sym} 1360 70 0 1 {name=l90 lab=tap4}
C {sg13g2_pr/rppd.sym} 1800 40 0 0 {name=R3 w=0.5u l=196.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 10 0 1 {name=l91 lab=tap4}
C {lab_pin.sym} 1800 70 0 1 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 40 0 0 {name=M20 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 10 0 1 {name=l93 lab=tap2}
C {lab_pin.sym} 2220 40 0 0 {name=l94 lab=d1_hb}
C {lab_pin.sym} 2260 70 0 1 {name=l95 lab=tap4}
C {lab_pin.sym} 2260 40 0 1 {name=l96 lab=vssa}
T {shorts R2, Ron under 0.1% of R_T} 2210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 40 0 0 {name=M21 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 10 0 1 {name=l97 lab=tap4}
C {lab_pin.sym} 2660 40 0 0 {name=l98 lab=d0_hb}
C {lab_pin.sym} 2700 70 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 2700 40 0 1 {name=l100 lab=vssa}
T {shorts R3} 2650 90 0 0 0.2 0.2 {}
T {Wire loads} -400 220 0 0 0.4 0.4 {}
C {capa.sym} -400 300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 270 0 1 {name=l101 lab=vn}
C {lab_pin.sym} -400 330 0 1 {name=l102 lab=vssa}
C {capa.sym} 40 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 40 270 0 1 {name=l103 lab=vp}
C {lab_pin.sym} 40 330 0 1 {name=l104 lab=vssa}
C {capa.sym} 480 300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 270 0 1 {name=l105 lab=start}
C {lab_pin.sym} 480 330 0 1 {name=l106 lab=vssa}
C {capa.sym} 920 300 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 270 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 920 330 0 1 {name=l108 lab=vssa}
C {capa.sym} 1360 300 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 270 0 1 {name=l109 lab=mirror}
C {lab_pin.sym} 1360 330 0 1 {name=l110 lab=vssa}
C {capa.sym} 1800 300 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 1 {name=l111 lab=gate}
C {lab_pin.sym} 1800 330 0 1 {name=l112 lab=vssa}
C {capa.sym} 2240 300 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 270 0 1 {name=l113 lab=force}
C {lab_pin.sym} 2240 330 0 1 {name=l114 lab=vssa}
C {capa.sym} 2680 300 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2680 270 0 1 {name=l115 lab=tap2}
C {lab_pin.sym} 2680 330 0 1 {name=l116 lab=vssa}
C {capa.sym} 3120 300 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 270 0 1 {name=l117 lab=tap4}
C {lab_pin.sym} 3120 330 0 1 {name=l118 lab=vssa}
