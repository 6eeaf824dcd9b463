v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 420 0 0 {name=p1 lab=vinp}
C {ipin.sym} -20 380 0 0 {name=p2 lab=vinn}
C {opin.sym} 3440 390 0 0 {name=p3 lab=vout}
C {iopin.sym} 60 1060 0 1 {name=p4 lab=ibias}
C {ipin.sym} 2600 1130 0 0 {name=p7 lab=pd_h}
C {ipin.sym} 2600 1170 0 0 {name=p8 lab=pd_hb}
C {iopin.sym} -120 0 0 1 {name=p5 lab=vdda}
C {iopin.sym} 60 1400 0 1 {name=p6 lab=vssa}
N -120 0 3150 0 {lab=vdda}
N 360 760 3150 760 {lab=vssa}
T {SPURT rail-to-rail buffer} -20 -190 0 0 0.5 0.5 {}
T {Currents and node voltages beside each device are the operating point at tt, 3.3 V, 27 C, with the buffer as a follower, vinp at 1.0 V and 10 uA drawn from vout.
All transistors are single-finger with m=1.} -20 -120 0 0 0.25 0.25 {}
T {Complementary input pairs with constant-gm switch} 60 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 100 0 0 {name=MKA l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 80 70 80 0 {lab=vdda}
N 80 100 80 70 {lab=vdda}
C {lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=ibias text_size_0=0.25}
T {keep-alive into swd, so the
switch node never sits at
zero current
79 nA, swd 0.53 V} 170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 240 0 0 {name=MSW l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 360 240 360 210 {lab=tailp}
C {lab_pin.sym} 320 240 0 0 {name=l2 sig_type=std_logic lab=vsw text_size_0=0.25}
T {same size as the pair, takes
the tail above vsw
33 nA, swd 0.53 V} 450 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 100 0 0 {name=MT l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 840 70 840 0 {lab=vdda}
N 840 100 840 70 {lab=vdda}
C {lab_pin.sym} 800 100 0 0 {name=l3 sig_type=std_logic lab=ibias text_size_0=0.25}
T {input tail
4.91 uA, tailp 1.65 V} 930 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 0 {name=MPI1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 740 240 740 210 {lab=tailp}
C {lab_pin.sym} 700 240 0 0 {name=l4 sig_type=std_logic lab=vinn text_size_0=0.25}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 1 {name=MPI2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 940 240 940 210 {lab=tailp}
C {lab_pin.sym} 980 240 0 1 {name=l5 sig_type=std_logic lab=vinp text_size_0=0.25}
T {40 um2 each, weak inversion,
1 mV of the offset sigma
2.44 uA each, b1 b2 0.39 V} 750 282 0 0 0.17 0.17 {}
N 360 210 360 160 {lab=tailp}
N 360 160 940 160 {lab=tailp}
N 940 160 940 210 {lab=tailp}
N 740 210 740 160 {lab=tailp}
N 840 130 840 160 {lab=tailp}
N 80 130 80 630 {lab=swd}
N 80 630 440 630 {lab=swd}
N 440 630 440 680 {lab=swd}
N 360 270 360 300 {lab=swd}
N 360 300 80 300 {lab=swd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 680 0 1 {name=MNT1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 360 710 360 760 {lab=vssa}
N 360 680 360 710 {lab=vssa}
N 360 650 360 630 {lab=swd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 680 0 0 {name=MNT2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 520 710 520 760 {lab=vssa}
N 520 680 520 710 {lab=vssa}
N 400 680 480 680 {lab=swd}
T {1:1 tail mirror,
Vdsat 0.2 V
0.11 uA, swd 0.53 V} 95 645 0 0 0.2 0.2 {}
T {1:1 tail mirror, Vdsat 0.2 V
0.11 uA, tailn 0.41 V} 610 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 540 0 0 {name=MNI1 l=4u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 740 540 780 540 {lab=vssa}
C {lab_pin.sym} 780 540 0 1 {name=l6 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 700 540 0 0 {name=l7 sig_type=std_logic lab=vinn text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 1 {name=MNI2 l=4u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 940 540 900 540 {lab=vssa}
C {lab_pin.sym} 900 540 0 0 {name=l8 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 980 540 0 1 {name=l9 sig_type=std_logic lab=vinp text_size_0=0.25}
N 520 650 520 610 {lab=tailn}
N 520 610 940 610 {lab=tailn}
N 940 610 940 570 {lab=tailn}
N 740 570 740 610 {lab=tailn}
T {100 um2 each for 0.9 mV of
offset sigma, weak inversion
56 nA each, tailn 0.41 V} 750 440 0 0 0.17 0.17 {}
N 740 510 740 430 {lab=fa1}
N 740 430 1040 430 {lab=fa1}
N 1040 430 1040 150 {lab=fa1}
N 1040 150 1550 150 {lab=fa1}
N 940 510 940 470 {lab=fa2}
N 940 470 1070 470 {lab=fa2}
N 1070 470 1070 180 {lab=fa2}
N 1070 180 2250 180 {lab=fa2}
N 940 270 940 300 {lab=b2}
N 940 300 1120 300 {lab=b2}
N 1120 300 1120 630 {lab=b2}
N 1120 630 2250 630 {lab=b2}
N 740 270 740 340 {lab=b1}
N 740 340 1150 340 {lab=b1}
N 1150 340 1150 590 {lab=b1}
N 1150 590 1550 590 {lab=b1}
T {Folded summing stage with class-AB control} 1300 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 100 0 1 {name=MP1 l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1550 70 1550 0 {lab=vdda}
N 1550 100 1550 70 {lab=vdda}
T {384 um2, W/L held
for headroom
7.08 uA, fa1 2.93 V} 1270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 240 0 1 {name=MP3 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1550 240 1510 240 {lab=vdda}
C {lab_pin.sym} 1510 240 0 0 {name=l10 sig_type=std_logic lab=vdda text_size_0=0.2}
N 1550 130 1550 210 {lab=fa1}
T {cascode, low Vdsat
7.03 uA, c1 2.43 V} 1300 205 0 0 0.2 0.2 {}
N 1550 270 1550 340 {lab=c1}
N 1440 360 1440 340 {lab=c1}
N 1440 340 1660 340 {lab=c1}
N 1660 340 1660 360 {lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 390 0 0 {name=MF1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1440 390 1480 390 {lab=vdda}
C {lab_pin.sym} 1480 390 0 1 {name=l11 sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 1400 390 0 0 {name=l12 sig_type=std_logic lab=vabp text_size_0=0.25}
T {floating source, wide
to keep c1 low
6.95 uA, d1 0.90 V} 1170 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 390 0 1 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1660 390 1620 390 {lab=vssa}
C {lab_pin.sym} 1620 390 0 0 {name=l13 sig_type=std_logic lab=vssa text_size_0=0.2}
T {floating source,
MB copy, 0.08 uA} 1720 400 0 0 0.2 0.2 {}
N 1440 420 1440 440 {lab=d1}
N 1440 440 1690 440 {lab=d1}
N 1690 440 1690 680 {lab=d1}
N 1660 420 1660 440 {lab=d1}
N 1550 510 1550 440 {lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 540 0 1 {name=MN3 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1550 540 1510 540 {lab=vssa}
C {lab_pin.sym} 1510 540 0 0 {name=l14 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 1590 540 0 1 {name=l15 sig_type=std_logic lab=vbnc text_size_0=0.25}
T {cascode
7.03 uA, d1 0.90 V} 1320 505 0 0 0.2 0.2 {}
N 1550 570 1550 650 {lab=b1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 680 0 1 {name=MN1 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1550 710 1550 760 {lab=vssa}
N 1550 680 1550 710 {lab=vssa}
T {200 um2, W/L 2 for 0.4 V
drains, ratio gm/gm_in
sets offset
9.46 uA, b1 0.39 V} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 100 0 0 {name=MP2 l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2250 70 2250 0 {lab=vdda}
N 2250 100 2250 70 {lab=vdda}
T {384 um2, W/L held
for headroom
7.08 uA, fa2 2.93 V} 2360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 240 0 0 {name=MP4 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2250 240 2290 240 {lab=vdda}
C {lab_pin.sym} 2290 240 0 1 {name=l16 sig_type=std_logic lab=vdda text_size_0=0.2}
N 2250 130 2250 210 {lab=fa2}
T {cascode, low Vdsat
7.03 uA, c2 2.44 V} 2360 205 0 0 0.2 0.2 {}
N 1590 100 2210 100 {lab=ibias}
C {lab_wire.sym} 1880 100 0 1 {name=l17 sig_type=std_logic lab=ibias text_size_0=0.22}
N 1590 240 2210 240 {lab=vbpc}
C {lab_wire.sym} 1880 240 0 1 {name=l18 sig_type=std_logic lab=vbpc text_size_0=0.22}
N 2250 270 2250 340 {lab=c2}
N 2140 360 2140 340 {lab=c2}
N 2140 340 2720 340 {lab=c2}
N 2720 340 2720 230 {lab=c2}
N 2720 230 3110 230 {lab=c2}
N 2360 360 2360 340 {lab=c2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 390 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2140 390 2180 390 {lab=vssa}
C {lab_pin.sym} 2180 390 0 1 {name=l19 sig_type=std_logic lab=vssa text_size_0=0.2}
T {class-AB control
4.20 uA} 1910 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 390 0 1 {name=MA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2360 390 2320 390 {lab=vdda}
C {lab_pin.sym} 2320 390 0 0 {name=l20 sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2400 390 0 1 {name=l21 sig_type=std_logic lab=vabp text_size_0=0.25}
T {class-AB control
2.83 uA, d2 0.71 V} 2450 355 0 0 0.2 0.2 {}
N 1700 390 2100 390 {lab=vabn}
C {lab_wire.sym} 1880 390 0 1 {name=l22 sig_type=std_logic lab=vabn text_size_0=0.22}
N 2140 420 2140 440 {lab=d2}
N 2140 440 2720 440 {lab=d2}
N 2720 440 2720 550 {lab=d2}
N 2720 550 3110 550 {lab=d2}
N 2360 420 2360 440 {lab=d2}
N 2250 510 2250 440 {lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 540 0 0 {name=MN4 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2250 540 2290 540 {lab=vssa}
C {lab_pin.sym} 2290 540 0 1 {name=l23 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 2210 540 0 0 {name=l24 sig_type=std_logic lab=vbnc text_size_0=0.25}
T {cascode
7.03 uA, d2 0.71 V} 2360 505 0 0 0.2 0.2 {}
N 2250 570 2250 650 {lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 680 0 0 {name=MN2 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2250 710 2250 760 {lab=vssa}
N 2250 680 2250 710 {lab=vssa}
N 1590 680 2210 680 {lab=d1}
T {200 um2, W/L 2 for 0.4 V
drains, ratio gm/gm_in
sets offset
9.46 uA, b2 0.39 V} 2360 640 0 0 0.2 0.2 {}
T {Class-AB output} 2750 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2820 270 0 0 {name=CC1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X text_size_5=0.001}
N 2820 230 2820 240 {lab=c2}
C {sg13g2_pr/rppd.sym} 2820 350 0 0 {name=RZ1 w=1u l=100u model=rppd body=vssa spiceprefix=X b=0 m=1 text_size_3=0.001}
N 2820 300 2820 320 {lab=cz1}
N 2820 380 2820 390 {lab=vout}
N 2820 390 3440 390 {lab=vout}
C {sg13g2_pr/rppd.sym} 2820 430 2 1 {name=RZ2 w=1u l=100u model=rppd body=vssa spiceprefix=X b=0 m=1 text_size_3=0.001}
N 2820 390 2820 400 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 2820 510 2 1 {name=CC2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X text_size_5=0.001}
N 2820 460 2820 480 {lab=cz2}
N 2820 540 2820 550 {lab=d2}
T {0.5 pF, UGB 2 to 7.5 MHz
over the pair regions} 2945 245 0 0 0.2 0.2 {}
T {26k, LHP zero near 2 x UGB
cz1 1.00 V} 2945 325 0 0 0.2 0.2 {}
T {26k, LHP zero near 2 x UGB
cz2 1.00 V} 2945 410 0 0 0.2 0.2 {}
T {0.5 pF, UGB 2 to 7.5 MHz
over the pair regions} 2945 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3130 230 0 0 {name=MPO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 3150 200 3150 0 {lab=vdda}
N 3150 230 3150 200 {lab=vdda}
N 3150 260 3150 390 {lab=vout}
T {sources 20 uA at vout 2.0 V
at ss_cold
15.6 uA, vout 1.00 V} 3240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3130 550 0 0 {name=MNO l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 3150 580 3150 760 {lab=vssa}
N 3150 550 3150 580 {lab=vssa}
N 3150 520 3150 390 {lab=vout}
T {sinks 20 uA at vout 0.05 V
in triode
5.62 uA} 3240 510 0 0 0.2 0.2 {}
N -120 0 -120 900 {lab=vdda}
N -120 900 2000 900 {lab=vdda}
N 2350 760 2350 1400 {lab=vssa}
N 2350 1400 60 1400 {lab=vssa}
T {Bias} 60 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1010 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 200 980 200 900 {lab=vdda}
N 200 1010 200 980 {lab=vdda}
T {bias diode, long L for
mirror accuracy
2.46 uA, ibias 2.35 V} 290 970 0 0 0.2 0.2 {}
N 200 1040 200 1060 {lab=ibias}
N 200 1060 160 1060 {lab=ibias}
N 160 1060 160 1010 {lab=ibias}
N 60 1060 160 1060 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1010 0 0 {name=MPNC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 500 980 500 900 {lab=vdda}
N 500 1010 500 980 {lab=vdda}
T {feeds vbnc
1.25 uA} 590 970 0 0 0.2 0.2 {}
N 440 940 440 1010 {lab=ibias}
N 440 1010 460 1010 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1010 0 0 {name=MPSW l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 800 980 800 900 {lab=vdda}
N 800 1010 800 980 {lab=vdda}
T {feeds vsw
1.25 uA} 890 970 0 0 0.2 0.2 {}
N 740 940 740 1010 {lab=ibias}
N 740 1010 760 1010 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1010 0 0 {name=MPAN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1100 980 1100 900 {lab=vdda}
N 1100 1010 1100 980 {lab=vdda}
T {2.5 uA to the class-AB
NMOS stack
2.46 uA} 1190 970 0 0 0.2 0.2 {}
N 1040 940 1040 1010 {lab=ibias}
N 1040 1010 1060 1010 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1010 0 0 {name=MPBN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1400 980 1400 900 {lab=vdda}
N 1400 1010 1400 980 {lab=vdda}
T {feeds vbn
1.25 uA} 1490 970 0 0 0.2 0.2 {}
N 1340 940 1340 1010 {lab=ibias}
N 1340 1010 1360 1010 {lab=ibias}
N 140 940 1340 940 {lab=ibias}
N 140 940 140 1010 {lab=ibias}
N 140 1010 160 1010 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1290 0 0 {name=MBNC l=15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 460 1290 440 1290 {lab=vbnc}
N 440 1290 440 1240 {lab=vbnc}
N 440 1240 500 1240 {lab=vbnc}
T {holds b1 b2 near 0.4 V,
below the PMOS pair
drain limit
1.25 uA, vbnc 1.25 V} 590 1250 0 0 0.2 0.2 {}
N 500 1040 500 1260 {lab=vbnc}
N 500 1320 500 1400 {lab=vssa}
N 500 1290 500 1320 {lab=vssa}
C {lab_pin.sym} 500 1150 0 1 {name=l25 sig_type=std_logic lab=vbnc text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1290 0 0 {name=MBSW l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 760 1290 740 1290 {lab=vsw}
N 740 1290 740 1240 {lab=vsw}
N 740 1240 800 1240 {lab=vsw}
T {switch point near
vcm 1.1 V
1.25 uA, vsw 1.13 V} 890 1250 0 0 0.2 0.2 {}
N 800 1040 800 1260 {lab=vsw}
N 800 1320 800 1400 {lab=vssa}
N 800 1290 800 1320 {lab=vssa}
C {lab_pin.sym} 800 1150 0 1 {name=l26 sig_type=std_logic lab=vsw text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1150 0 0 {name=MNB2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1100 1150 1140 1150 {lab=vssa}
C {lab_pin.sym} 1140 1150 0 1 {name=l27 sig_type=std_logic lab=vssa text_size_0=0.2}
N 1060 1150 1040 1150 {lab=vabn}
N 1040 1150 1040 1100 {lab=vabn}
N 1040 1100 1100 1100 {lab=vabn}
T {MB replica
2.46 uA, vabn 1.68 V} 1190 1110 0 0 0.2 0.2 {}
N 1100 1040 1100 1120 {lab=vabn}
C {lab_pin.sym} 1100 1070 0 1 {name=l28 sig_type=std_logic lab=vabn text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1290 0 0 {name=MNB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1060 1290 1040 1290 {lab=nab}
N 1040 1290 1040 1240 {lab=nab}
N 1040 1240 1100 1240 {lab=nab}
T {MNO replica at 1/4
2.46 uA, nab 0.75 V} 1190 1250 0 0 0.2 0.2 {}
N 1100 1180 1100 1260 {lab=nab}
N 1100 1320 1100 1400 {lab=vssa}
N 1100 1290 1100 1320 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1290 0 0 {name=MNBN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1360 1290 1340 1290 {lab=vbn}
N 1340 1290 1340 1240 {lab=vbn}
N 1340 1240 1400 1240 {lab=vbn}
T {NMOS bias diode
1.25 uA, vbn 0.92 V} 1490 1250 0 0 0.2 0.2 {}
N 1400 1040 1400 1260 {lab=vbn}
N 1400 1320 1400 1400 {lab=vssa}
N 1400 1290 1400 1320 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1010 0 0 {name=MBPC l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1700 980 1700 900 {lab=vdda}
N 1700 1010 1700 980 {lab=vdda}
N 1660 1010 1660 1060 {lab=vbpc}
N 1660 1060 1700 1060 {lab=vbpc}
T {splits headroom between
MP1 and MP3 at ff_hot
1.27 uA, vbpc 1.95 V} 1790 970 0 0 0.2 0.2 {}
N 1700 1040 1700 1260 {lab=vbpc}
C {lab_pin.sym} 1700 1150 0 1 {name=l29 sig_type=std_logic lab=vbpc text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1290 0 0 {name=MNPC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1700 1320 1700 1400 {lab=vssa}
N 1700 1290 1700 1320 {lab=vssa}
T {1.25 uA for vbpc
1.27 uA} 1790 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1010 0 0 {name=MAB1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2000 980 2000 900 {lab=vdda}
N 2000 1010 2000 980 {lab=vdda}
N 1960 1010 1960 1060 {lab=pab}
N 1960 1060 2000 1060 {lab=pab}
T {MPO replica, sets about
10 uA quiescent
2.55 uA, pab 2.44 V} 2090 970 0 0 0.2 0.2 {}
N 2000 1040 2000 1120 {lab=pab}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1150 0 0 {name=MAB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2000 1150 2040 1150 {lab=vdda}
C {lab_pin.sym} 2040 1150 0 1 {name=l30 sig_type=std_logic lab=vdda text_size_0=0.2}
N 1960 1150 1960 1200 {lab=vabp}
N 1960 1200 2000 1200 {lab=vabp}
T {MA replica
2.55 uA, vabp 1.25 V} 2090 1110 0 0 0.2 0.2 {}
N 2000 1180 2000 1260 {lab=vabp}
C {lab_pin.sym} 2000 1230 0 1 {name=l31 sig_type=std_logic lab=vabp text_size_0=0.25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1290 0 0 {name=MNAP l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2000 1320 2000 1400 {lab=vssa}
N 2000 1290 2000 1320 {lab=vssa}
T {2.5 uA for the class-AB
PMOS stack
2.55 uA} 2090 1250 0 0 0.2 0.2 {}
N 1360 1290 1360 1360 {lab=vbn}
N 1360 1360 1960 1360 {lab=vbn}
N 1960 1360 1960 1290 {lab=vbn}
N 1660 1290 1660 1360 {lab=vbn}
C {lab_wire.sym} 600 160 0 1 {name=l32 sig_type=std_logic lab=tailp text_size_0=0.22}
C {lab_wire.sym} 180 300 0 1 {name=l33 sig_type=std_logic lab=swd text_size_0=0.22}
C {lab_wire.sym} 600 610 0 1 {name=l34 sig_type=std_logic lab=tailn text_size_0=0.22}
C {lab_wire.sym} 1180 150 0 1 {name=l35 sig_type=std_logic lab=fa1 text_size_0=0.22}
C {lab_wire.sym} 1780 180 0 1 {name=l36 sig_type=std_logic lab=fa2 text_size_0=0.22}
C {lab_wire.sym} 1180 590 0 1 {name=l37 sig_type=std_logic lab=b1 text_size_0=0.22}
C {lab_wire.sym} 1780 630 0 1 {name=l38 sig_type=std_logic lab=b2 text_size_0=0.22}
C {lab_wire.sym} 1460 340 0 1 {name=l39 sig_type=std_logic lab=c1 text_size_0=0.22}
C {lab_wire.sym} 2480 340 0 1 {name=l40 sig_type=std_logic lab=c2 text_size_0=0.22}
C {lab_wire.sym} 1460 440 0 1 {name=l41 sig_type=std_logic lab=d1 text_size_0=0.22}
C {lab_wire.sym} 2480 440 0 1 {name=l42 sig_type=std_logic lab=d2 text_size_0=0.22}
C {lab_wire.sym} 2820 310 0 0 {name=l43 sig_type=std_logic lab=cz1 text_size_0=0.22}
C {lab_wire.sym} 2820 470 0 0 {name=l44 sig_type=std_logic lab=cz2 text_size_0=0.22}
C {lab_wire.sym} 2000 1090 0 0 {name=l45 sig_type=std_logic lab=pab text_size_0=0.22}
C {lab_wire.sym} 1100 1240 0 1 {name=l46 sig_type=std_logic lab=nab text_size_0=0.22}
C {lab_wire.sym} 1550 1360 0 1 {name=l47 sig_type=std_logic lab=vbn text_size_0=0.22}
T {Power-down: pd_h high, pd_hb low} 2560 840 0 0 0.3 0.3 {}
T {MD1 takes ibias to vdda, which turns off every PMOS source.
MD2 and MD3 take the output gates c2 to vdda and d2 to vssa,
and MD4 and MD5 take vabp to vdda and vabn to vssa, so that
MA and MB between c2 and d2 are off too.} 2560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1300 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2620 1270 2660 1270 {lab=vdda}
C {lab_pin.sym} 2660 1270 0 1 {name=lMD1_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 2620 1330 2660 1330 {lab=ibias}
C {lab_pin.sym} 2660 1330 0 1 {name=lMD1_b sig_type=std_logic lab=ibias text_size_0=0.2}
N 2620 1300 2660 1300 {lab=vdda}
C {lab_pin.sym} 2660 1300 0 1 {name=lMD1_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2580 1300 0 0 {name=lMD1_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1300 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2820 1270 2860 1270 {lab=vdda}
C {lab_pin.sym} 2860 1270 0 1 {name=lMD2_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 2820 1330 2860 1330 {lab=c2}
C {lab_pin.sym} 2860 1330 0 1 {name=lMD2_b sig_type=std_logic lab=c2 text_size_0=0.2}
N 2820 1300 2860 1300 {lab=vdda}
C {lab_pin.sym} 2860 1300 0 1 {name=lMD2_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2780 1300 0 0 {name=lMD2_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1300 0 0 {name=MD4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 3020 1270 3060 1270 {lab=vdda}
C {lab_pin.sym} 3060 1270 0 1 {name=lMD4_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 3020 1330 3060 1330 {lab=vabp}
C {lab_pin.sym} 3060 1330 0 1 {name=lMD4_b sig_type=std_logic lab=vabp text_size_0=0.2}
N 3020 1300 3060 1300 {lab=vdda}
C {lab_pin.sym} 3060 1300 0 1 {name=lMD4_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2980 1300 0 0 {name=lMD4_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1450 0 0 {name=MD3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2820 1420 2860 1420 {lab=d2}
C {lab_pin.sym} 2860 1420 0 1 {name=lMD3_t sig_type=std_logic lab=d2 text_size_0=0.2}
N 2820 1480 2860 1480 {lab=vssa}
C {lab_pin.sym} 2860 1480 0 1 {name=lMD3_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 2820 1450 2860 1450 {lab=vssa}
C {lab_pin.sym} 2860 1450 0 1 {name=lMD3_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 2780 1450 0 0 {name=lMD3_g sig_type=std_logic lab=pd_h text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1450 0 0 {name=MD5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 3020 1420 3060 1420 {lab=vabn}
C {lab_pin.sym} 3060 1420 0 1 {name=lMD5_t sig_type=std_logic lab=vabn text_size_0=0.2}
N 3020 1480 3060 1480 {lab=vssa}
C {lab_pin.sym} 3060 1480 0 1 {name=lMD5_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 3020 1450 3060 1450 {lab=vssa}
C {lab_pin.sym} 3060 1450 0 1 {name=lMD5_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 2980 1450 0 0 {name=lMD5_g sig_type=std_logic lab=pd_h text_size_0=0.2}
