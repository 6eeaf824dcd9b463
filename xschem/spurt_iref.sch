v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 760 0 0 {name=p_vref lab=vref}
C {iopin.sym} 1060 620 0 0 {name=p_iref_p lab=iref_p}
C {iopin.sym} 1940 760 0 0 {name=p_ibias_buf lab=ibias_buf}
C {iopin.sym} 2400 760 0 0 {name=p_ibias_comp lab=ibias_comp}
C {ipin.sym} 1440 1230 0 1 {name=p_d1_hb lab=d1_hb}
C {ipin.sym} 1440 1390 0 1 {name=p_d0_hb lab=d0_hb}
C {ipin.sym} -200 -420 0 0 {name=p_pd_h lab=pd_h}
C {ipin.sym} -200 -380 0 0 {name=p_pd_hb lab=pd_hb}
C {iopin.sym} 0 -540 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 300 0 1 {name=p_vssa lab=vssa}
N 160 -380 160 -410 {}
N 160 -410 160 -540 {}
N 120 -380 100 -380 {}
N 160 -350 160 10 {}
N 160 70 160 300 {}
N 400 -410 400 -440 {}
N 400 -470 400 -500 {}
N 400 -500 400 -540 {}
N 400 -380 420 -380 {}
N 160 -300 340 -300 {}
N 340 -300 340 -380 {}
N 340 -380 360 -380 {}
N 800 -380 800 -410 {}
N 800 -410 800 -540 {}
N 1000 -380 1000 -410 {}
N 1000 -410 1000 -540 {}
N 800 40 800 70 {}
N 800 70 800 300 {}
N 1000 40 1020 40 {}
N 840 -380 960 -380 {}
N 840 40 960 40 {}
N 800 -350 800 10 {}
N 1000 -350 1000 10 {}
N 1000 -330 920 -330 {}
N 920 -330 920 -380 {}
N 800 -10 880 -10 {}
N 880 -10 880 40 {}
N 400 -350 400 -240 {}
N 400 -240 800 -240 {}
N 1140 40 1120 40 {}
N 1180 40 1200 40 {}
N 1320 40 1300 40 {}
N 1360 40 1380 40 {}
N 1500 40 1480 40 {}
N 1540 40 1560 40 {}
N 1000 -30 1540 -30 {}
N 1180 10 1180 -30 {}
N 1360 10 1360 -30 {}
N 1540 10 1540 -30 {}
N 1000 70 1000 100 {}
N 1180 70 1180 100 {}
N 1360 70 1360 100 {}
N 1540 70 1540 100 {}
N 1000 100 1540 100 {}
N 440 600 440 570 {}
N 440 570 440 520 {}
N 400 600 380 600 {}
N 340 760 360 760 {}
N 540 760 520 760 {}
N 440 630 440 700 {}
N 340 730 340 700 {}
N 340 700 540 700 {}
N 540 700 540 730 {}
N 340 1060 340 1090 {}
N 340 1090 340 1460 {}
N 540 1060 540 1090 {}
N 540 1090 540 1460 {}
N 340 790 340 1030 {}
N 540 790 540 1030 {}
N 380 1060 500 1060 {}
N 340 1010 420 1010 {}
N 420 1010 420 1060 {}
N 300 760 80 760 {}
N 540 960 720 960 {}
N 720 960 720 1030 {}
N 720 1090 720 1460 {}
N 1060 860 1080 860 {}
N 540 860 1020 860 {}
N 580 760 860 760 {}
N 860 760 860 920 {}
N 860 920 1060 920 {}
N 1060 830 1060 620 {}
N 1060 890 1060 950 {}
N 1340 1390 1340 1420 {}
N 1340 1420 1340 1460 {}
N 1340 1230 1320 1230 {}
N 1060 1130 1340 1130 {}
N 1340 1130 1340 1200 {}
N 1340 1260 1340 1330 {}
N 1340 1330 1340 1360 {}
N 1060 1330 1340 1330 {}
N 1380 1230 1440 1230 {}
N 1380 1390 1440 1390 {}
N 1740 1300 1740 1330 {}
N 1740 1330 1740 1460 {}
N 1700 1300 1680 1300 {}
N 1940 1300 1940 1330 {}
N 1940 1330 1940 1460 {}
N 1900 1300 1880 1300 {}
N 2200 1300 2200 1330 {}
N 2200 1330 2200 1460 {}
N 2160 1300 2140 1300 {}
N 2400 1300 2400 1330 {}
N 2400 1330 2400 1460 {}
N 2360 1300 2340 1300 {}
N 1740 1270 1740 1230 {}
N 1740 1230 1940 1230 {}
N 1940 1230 1940 1270 {}
N 1940 1230 1940 760 {}
N 2200 1270 2200 1230 {}
N 2200 1230 2400 1230 {}
N 2400 1230 2400 1270 {}
N 2400 1230 2400 760 {}
N 0 -540 1120 -540 {}
N 0 300 1860 300 {}
N 0 520 700 520 {}
N 0 1460 2400 1460 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -380 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 100 -380 0 0 {name=l1 lab=vp}
C {sg13g2_pr/cap_cmim.sym} 160 40 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -380 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 160 -250 0 0 {name=l2 lab=start}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -380 0 1 {name=M6 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -380 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 40 0 1 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 40 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1020 40 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 800 -150 0 0 {name=l4 lab=vn}
C {lab_pin.sym} 1000 -150 0 1 {name=l5 lab=vp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 40 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1120 40 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 1200 40 0 1 {name=l7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 40 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1300 40 0 0 {name=l8 lab=vn}
C {lab_pin.sym} 1380 40 0 1 {name=l9 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 40 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1480 40 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 1560 40 0 1 {name=l11 lab=vssa}
C {lab_wire.sym} 1530 100 0 0 {name=l12 lab=deg}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 380 600 0 0 {name=l13 lab=vp}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 760 0 0 {name=M15 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 760 0 1 {name=M16 l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 360 760 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 520 760 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 400 700 3 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1060 0 1 {name=M17 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=M18 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 340 940 0 0 {name=l17 lab=mirror}
C {sg13g2_pr/cap_cmim.sym} 720 1060 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 540 930 0 0 {name=l18 lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 860 0 0 {name=M19 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1080 860 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 1060 935 0 0 {name=l20 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1230 0 1 {name=M20 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1390 0 1 {name=M21 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1320 1230 0 0 {name=l23 lab=vssa}
C {lab_wire.sym} 1330 1130 0 0 {name=l24 lab=tap2}
C {lab_wire.sym} 1330 1330 0 0 {name=l25 lab=tap4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1300 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1680 1300 0 0 {name=l26 lab=vn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1300 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1880 1300 0 0 {name=l27 lab=vn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1300 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2140 1300 0 0 {name=l28 lab=vn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1300 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2340 1300 0 0 {name=l29 lab=vn}
C {lab_pin.sym} 0 520 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 0 1460 0 0 {name=l40 lab=vssa}
T {M8 1u/8u
copies the core current
and pulls start to vdda
tt: start 3.3 V, no current} 172 -290 0 0 0.2 0.2 {}
T {C1 20u/20u
about 0.6 pF, holds start
low during the ramp
and on wake
tt: start 3.3 V} 172 160 0 0 0.2 0.2 {}
T {M9 1u/2u
kicks vn while start is
low, off once started
tt: off} 432 -372 0 0 0.2 0.2 {}
T {M6 4u/8u
long L holds the 1:1
mirror against vdda
tt: 1.19 uA, vp 2.23 V} 788 -408 0 1 0.2 0.2 {}
T {M7 4u/8u
tt: 1.18 uA, vp 2.23 V} 1012 -408 0 0 0.2 0.2 {}
T {M1 4u/4u
unit 4u/4u, about 1.2 uA,
moderate inversion
tt: 1.19 uA, vn 0.73 V} 788 12 0 1 0.2 0.2 {}
T {M2 4u/4u
K = 4 with M3 to M5
tt: 0.30 uA, deg 84 mV} 1042 -120 0 0 0.2 0.2 {}
T {M3 4u/4u
tt: 0.30 uA} 1192 56 0 0 0.2 0.2 {}
T {M4 4u/4u
tt: 0.30 uA} 1372 56 0 0 0.2 0.2 {}
T {M5 4u/4u
tt: 0.30 uA} 1552 56 0 0 0.2 0.2 {}
T {M14 4u/8u
tail equal to the core current
tt: 1.18 uA, tail 2.44 V} 452 572 0 0 0.2 0.2 {}
T {M15 4u/16u
W/L 1/4 keeps the tail high
for output headroom, n-well
at vdda, drawn as two 2u/16u
halves in A B B A with M16
tt: 0.59 uA, vref 1.00 V} 288 800 0 1 0.2 0.2 {}
T {M16 4u/16u
tt: 0.59 uA,
force 1.00 V} 592 800 0 0 0.2 0.2 {}
T {M17 2u/16u
long L for gain and offset
tt: 0.59 uA, mirror 0.91 V} 288 1032 0 1 0.2 0.2 {}
T {M18 2u/16u
tt: 0.59 uA} 592 1100 0 0 0.2 0.2 {}
T {C2 20u/20u
about 0.6 pF, dominant
pole near 500 kHz
unity gain
tt: gate 1.89 V} 734 1032 0 0 0.2 0.2 {}
T {M19 20u/1u
wide for a low gate voltage
at 5 uA
tt: 4.99 uA, iref_p 2.15 V} 1140 770 0 0 0.2 0.2 {}
T {M20 10u/0.45u
shorts R2, Ron under
0.1% of R_T
tt: 140 Ohm, tap2 1.4 mV} 1400 1250 0 0 0.2 0.2 {}
T {M21 10u/0.45u
shorts R3
tt: 140 Ohm, tap4 0.7 mV} 1400 1410 0 0 0.2 0.2 {}
T {M10 4u/4u
two units per
output, 2.5 uA
tt: 1.23 uA} 1752 1272 0 0 0.2 0.2 {}
T {M11 4u/4u
tt: 1.23 uA,
ibias_buf 2.35 V} 1952 1272 0 0 0.2 0.2 {}
T {M12 4u/4u
two units per
output, 2.5 uA
tt: 1.22 uA} 2212 1272 0 0 0.2 0.2 {}
T {M13 4u/4u
tt: 1.22 uA,
ibias_comp 2.06 V} 2412 1272 0 0 0.2 0.2 {}
T {Bias core} -80 -720 0 0 0.5 0.5 {}
T {Notes give the operating point at tt, 3.3 V, 27 C, with range code 00 and the pump charging vc at 1.0 V.} -80 -665 0 0 0.2 0.2 {}
T {Forcing loop, R_T and bias outputs} -80 410 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1090 980 1 0 {name=R1A_1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 980 1 0 {name=R1A_2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1210 980 1 0 {name=R1A_3 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1270 980 1 0 {name=R1A_4 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
T {R1A 4 x 0.5u/49.15u} 1074 944 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1270 1080 1 0 {name=R1B_1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1210 1080 1 0 {name=R1B_2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 1080 1 0 {name=R1B_3 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1090 1080 1 0 {name=R1B_4 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
T {R1B 4 x 0.5u/49.15u} 1074 1044 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1090 1180 1 0 {name=R2A_1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 1180 1 0 {name=R2A_2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1210 1180 1 0 {name=R2A_3 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1270 1180 1 0 {name=R2A_4 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
T {R2A 4 x 0.5u/49.15u} 1074 1144 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1270 1280 1 0 {name=R2B_1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1210 1280 1 0 {name=R2B_2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 1280 1 0 {name=R2B_3 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1090 1280 1 0 {name=R2B_4 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
T {R2B 4 x 0.5u/49.15u} 1074 1244 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1090 1380 1 0 {name=R3_1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1150 1380 1 0 {name=R3_2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1210 1380 1 0 {name=R3_3 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1270 1380 1 0 {name=R3_4 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
T {R3 4 x 0.5u/49.15u} 1074 1344 0 0 0.2 0.2 {}
N 1060 950 1060 980 {}
N 1300 980 1300 1080 {}
N 1060 1080 1060 1180 {}
N 1300 1180 1300 1280 {}
N 1060 1280 1060 1380 {}
N 1300 1380 1300 1460 {}
C {lab_pin.sym} 1300 1030 0 1 {name=l21 lab=tap1}
C {lab_pin.sym} 1300 1230 0 0 {name=l22 lab=tap3}
T {100k segments of four
series units, split to fit
the 86 um cell; the extra
heads raise R_T by 0.4 %,
inside the 2 % Iref budget
tt: force 1.00 V,
tap1 0.50 V} 1040 960 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RD1 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
N 900 1430 900 1460 {}
N 900 1370 870 1370 {}
N 870 1370 870 1460 {}
C {sg13g2_pr/rppd.sym} 980 1400 0 0 {name=RD2 w=0.5u l=49.15u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
N 980 1430 980 1460 {}
N 980 1370 950 1370 {}
N 950 1370 950 1460 {}
T {RD1, RD2 0.5u/49.15u
row end dummies, both
ends and body at vssa} 850 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 150 0 0 {name=R0_1 w=0.5u l=46.67u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1250 210 0 0 {name=R0_2 w=0.5u l=46.67u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1250 270 0 0 {name=R0_3 w=0.5u l=46.67u model=rppd body=vssa spiceprefix=X b=0 m=1 hide_texts=true}
N 1250 100 1250 120 {}
T {R0 3 x 0.5u/46.67u
about 72k, sets the core current,
split to fit the resistor row
tt: 1.18 uA, deg 84 mV} 1264 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 40 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
N 1700 70 1700 300 {}
N 1700 10 1720 10 {}
N 1720 10 1720 300 {}
N 1660 40 1660 70 {}
N 1660 70 1700 70 {}
C {lab_pin.sym} 1700 40 0 1 {name=l1680 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 0 0 {name=MD2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
N 1820 70 1820 300 {}
N 1820 10 1840 10 {}
N 1840 10 1840 300 {}
N 1780 40 1780 70 {}
N 1780 70 1820 70 {}
C {lab_pin.sym} 1820 40 0 1 {name=l1800 lab=vssa}
T {MD1, MD2 4u/4u
dummies at the ends of
the M1 to M13 row} 1660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
N 220 570 220 520 {}
N 220 630 240 630 {}
N 240 630 240 520 {}
N 180 600 180 570 {}
N 180 570 220 570 {}
C {lab_pin.sym} 220 600 0 1 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MD4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
N 660 570 660 520 {}
N 660 630 680 630 {}
N 680 630 680 520 {}
N 620 600 620 570 {}
N 620 570 660 570 {}
C {lab_pin.sym} 660 600 0 1 {name=l640 lab=vdda}
T {MD3, MD4 2u/2u
dummies at the ends of
the M15, M16 row} 600 650 0 0 0.2 0.2 {}
N -200 -420 -140 -420 {}
C {lab_pin.sym} -140 -420 0 1 {name=l41 lab=pd_h}
N -200 -380 -140 -380 {}
C {lab_pin.sym} -140 -380 0 1 {name=l42 lab=pd_hb}
C {lab_pin.sym} 420 -380 0 1 {name=l43 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -470 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 360 -470 0 0 {name=l44 lab=pd_h}
C {lab_wire.sym} 400 -425 0 1 {name=l45 lab=kick}
T {M22 2u/0.45u
opens the kicker's source
in power-down, so that
M9 draws nothing while
start is held low
tt: on, 0.2 V} 432 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -440 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1080 -440 0 0 {name=l46 lab=pd_hb}
N 1120 -470 1120 -540 {}
N 1120 -440 1140 -440 {}
C {lab_pin.sym} 1140 -440 0 1 {name=l47 lab=vdda}
N 1120 -410 1120 -330 {}
N 1120 -330 1000 -330 {}
T {M23 1u/0.45u
vp to vdda in power-down
tt: off} 1152 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 40 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 560 40 0 0 {name=l48 lab=pd_h}
N 600 10 600 -150 {}
N 600 -150 800 -150 {}
N 600 70 600 300 {}
N 600 40 620 40 {}
C {lab_pin.sym} 620 40 0 1 {name=l49 lab=vssa}
T {M24 1u/0.45u
vn to vssa in power-down
tt: off} 612 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 280 120 0 0 {name=l50 lab=pd_h}
N 320 90 320 -200 {}
N 320 -200 160 -200 {}
N 320 150 320 300 {}
N 320 120 340 120 {}
C {lab_pin.sym} 340 120 0 1 {name=l51 lab=vssa}
T {M25 1u/0.45u
empties C1 in power-down,
so start-up fires on wake
tt: off} 352 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1160 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 780 1160 0 0 {name=l52 lab=pd_h}
N 820 1130 820 960 {}
N 820 960 720 960 {}
N 820 1190 820 1460 {}
N 820 1160 840 1160 {}
C {lab_pin.sym} 840 1160 0 1 {name=l53 lab=vssa}
T {M26 1u/0.45u
gate and C2 to vssa in
power-down, pass device off
tt: off} 740 1210 0 0 0.2 0.2 {}
T {Power-down: pd_h high holds vn and gate at vssa and vp at vdda, opens the kicker and empties C1.} -80 -640 0 0 0.2 0.2 {}
