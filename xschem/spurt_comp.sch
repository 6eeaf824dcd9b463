v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 260 0 0 {name=p1 lab=vinp}
C {ipin.sym} 0 300 0 0 {name=p2 lab=vinn}
C {ipin.sym} 2000 930 0 1 {name=p3 lab=chg_h}
C {opin.sym} 2400 990 0 0 {name=p4 lab=trip_h}
C {opin.sym} 3200 930 0 0 {name=p5 lab=csen}
C {iopin.sym} 60 160 0 1 {name=p6 lab=ibias}
C {ipin.sym} 2000 1330 0 0 {name=p10 lab=pd_h}
C {ipin.sym} 2000 1370 0 0 {name=p11 lab=pd_hb}
C {iopin.sym} 2920 730 0 0 {name=p7 lab=vddl}
C {iopin.sym} -60 0 0 1 {name=p8 lab=vdda}
C {iopin.sym} 40 1140 0 1 {name=p9 lab=vssa}
T {SPURT comparator and trip latch} -60 -190 0 0 0.5 0.5 {}
T {Currents and node voltages beside each device are the operating point at tt, 3.3 V, 27 C, with vinn at 2.0 V. The amplifier figures are at balance, vinp = vinn.
The slicer and latch are shown armed, with chg_h high and vinp 10 mV below vinn, and then draw no static current. All transistors are single-finger with m=1.} -60 -120 0 0 0.25 0.25 {}
N -60 0 2800 0 {lab=vdda}
N 40 520 2300 520 {lab=vssa}
T {Bias} 20 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 100 0 1 {name=MB0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 300 70 300 0 {lab=vdda}
N 300 100 300 70 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 460 70 460 0 {lab=vdda}
N 460 100 460 70 {lab=vdda}
N 340 100 420 100 {lab=ibias}
N 300 130 300 160 {lab=ibias}
N 60 160 380 160 {lab=ibias}
N 380 160 380 100 {lab=ibias}
T {diode for the 2.5 uA from
spurt_iref, long L for
mirror accuracy
2.45 uA, ibias 2.06 V} -20 60 0 0 0.2 0.2 {}
T {1:1 copy
2.45 uA} 550 60 0 0 0.2 0.2 {}
N 460 130 460 390 {lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 420 420 400 420 {lab=nbias}
N 400 420 400 370 {lab=nbias}
N 400 370 460 370 {lab=nbias}
N 400 420 400 480 {lab=nbias}
N 400 480 2260 480 {lab=nbias}
N 460 450 460 520 {lab=vssa}
N 460 420 460 450 {lab=vssa}
T {NMOS reference for every
tail, same L as the tails
2.45 uA, nbias 0.92 V} 550 380 0 0 0.2 0.2 {}
T {Preamplifier} 880 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 100 0 0 {name=M3 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1000 70 1000 0 {lab=vdda}
N 1000 100 1000 70 {lab=vdda}
N 960 100 960 160 {lab=outn}
N 960 160 1000 160 {lab=outn}
T {diode load, gain gm1/gm3
near 6, L trades noise
against headroom at 3.0 V
4.46 uA, outn 1.78 V} 770 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 1 {name=M4 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1200 70 1200 0 {lab=vdda}
N 1200 100 1200 70 {lab=vdda}
N 1240 100 1240 150 {lab=outp}
N 1240 150 1200 150 {lab=outp}
T {matches M3
4.46 uA, outp 1.78 V} 1265 60 0 0 0.2 0.2 {}
N 1000 130 1000 230 {lab=outn}
N 1200 130 1200 230 {lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 260 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1000 260 1050 260 {lab=vssa}
C {lab_pin.sym} 1050 260 0 1 {name=l1 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 960 260 0 0 {name=l2 sig_type=std_logic lab=vinp text_size_0=0.25}
T {wide for gm and noise,
4 uA near weak inversion
keeps Vgs low
4.09 uA, tail1 1.06 V} 745 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 260 0 1 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1200 260 1150 260 {lab=vssa}
C {lab_pin.sym} 1150 260 0 0 {name=l3 sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 1240 260 0 1 {name=l4 sig_type=std_logic lab=vinn text_size_0=0.25}
T {matches M1
4.09 uA} 1290 225 0 0 0.2 0.2 {}
N 1000 290 1000 330 {lab=tail1}
N 1000 330 1200 330 {lab=tail1}
N 1200 330 1200 290 {lab=tail1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 420 0 0 {name=MT1 l=4u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1100 390 1100 330 {lab=tail1}
N 1060 420 1060 480 {lab=nbias}
N 1100 450 1100 520 {lab=vssa}
N 1100 420 1100 450 {lab=vssa}
T {8 uA tail, Vds is 2.0 V
minus Vgs of M1
8.18 uA, tail1 1.06 V} 1190 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MK1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1420 390 1420 210 {lab=outn}
N 1380 420 1380 480 {lab=nbias}
N 1420 450 1420 520 {lab=vssa}
N 1420 420 1420 450 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 420 0 0 {name=MK2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1560 390 1560 180 {lab=outp}
N 1520 420 1520 480 {lab=nbias}
N 1560 450 1560 520 {lab=vssa}
N 1560 420 1560 450 {lab=vssa}
T {keep-alive, holds
each output while
its side is off, L
the most that fits
over MB2
0.37 uA each} 1430 235 0 0 0.2 0.2 {}
T {Second stage} 1560 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 100 0 1 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1700 70 1700 0 {lab=vdda}
N 1700 100 1700 70 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1900 70 1900 0 {lab=vdda}
N 1900 100 1900 70 {lab=vdda}
N 1740 100 1860 100 {lab=mid}
N 1700 150 1800 150 {lab=mid}
N 1800 150 1800 100 {lab=mid}
T {mirror diode
4.08 uA, mid 2.35 V} 1495 60 0 0 0.2 0.2 {}
T {short L keeps the stage gain
near 40 and its lag short
4.08 uA, x2 2.35 V} 1990 60 0 0 0.2 0.2 {}
N 1700 130 1700 230 {lab=mid}
N 1900 130 1900 230 {lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1700 260 1750 260 {lab=vssa}
C {lab_pin.sym} 1750 260 0 1 {name=l5 sig_type=std_logic lab=vssa text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 260 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1900 260 1950 260 {lab=vssa}
C {lab_pin.sym} 1950 260 0 1 {name=l6 sig_type=std_logic lab=vssa text_size_0=0.2}
T {matches M6, a small pair that
loads the preamplifier lightly
4.08 uA each, tail2 0.90 V} 1990 225 0 0 0.2 0.2 {}
N 1000 210 1620 210 {lab=outn}
N 1620 210 1620 260 {lab=outn}
N 1620 260 1660 260 {lab=outn}
N 1200 180 1840 180 {lab=outp}
N 1840 180 1840 260 {lab=outp}
N 1840 260 1860 260 {lab=outp}
N 1700 290 1700 330 {lab=tail2}
N 1700 330 1900 330 {lab=tail2}
N 1900 330 1900 290 {lab=tail2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 420 0 0 {name=MT2 l=4u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1800 390 1800 330 {lab=tail2}
N 1760 420 1760 480 {lab=nbias}
N 1800 450 1800 520 {lab=vssa}
N 1800 420 1800 450 {lab=vssa}
T {8 uA tail, its ratio to MB2
sets how delay varies with
slope
8.17 uA, tail2 0.90 V} 1890 380 0 0 0.2 0.2 {}
T {Third stage} 2200 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 100 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2300 70 2300 0 {lab=vdda}
N 2300 100 2300 70 {lab=vdda}
N 1900 160 2240 160 {lab=x2}
N 2240 160 2240 100 {lab=x2}
N 2240 100 2260 100 {lab=x2}
T {copy of M8, 4 uA when x2
sits at the mirror voltage
4.08 uA, y 2.36 V} 2390 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 420 0 0 {name=MT3 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2260 420 2260 480 {lab=nbias}
N 2300 450 2300 520 {lab=vssa}
N 2300 420 2300 450 {lab=vssa}
T {4 uA sink, balances M9
at zero input
4.07 uA} 2390 380 0 0 0.2 0.2 {}
N 2300 130 2300 390 {lab=y}
N 2300 260 2700 260 {lab=y}
N 2700 260 2700 600 {lab=y}
N 2700 600 120 600 {lab=y}
N 120 600 120 930 {lab=y}
N 120 930 160 930 {lab=y}
N 2800 0 2800 700 {lab=vdda}
N 40 520 40 1140 {lab=vssa}
T {Slicer and set-dominant NOR trip latch, trip_h = set OR q, 3.3 V} 160 625 0 0 0.3 0.3 {}
N 200 700 2800 700 {lab=vdda}
N 40 1140 2860 1140 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 800 0 0 {name=I1P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 200 770 200 700 {lab=vdda}
N 200 800 200 770 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1060 0 0 {name=I1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 200 1090 200 1140 {lab=vssa}
N 200 1060 200 1090 {lab=vssa}
N 160 800 160 1060 {lab=y}
N 200 830 200 1030 {lab=yb}
T {minimum L, PMOS twice
the NMOS width
armed, yb 3.3 V} 290 765 0 0 0.2 0.2 {}
N 200 930 440 930 {lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=I2P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 480 770 480 700 {lab=vdda}
N 480 800 480 770 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1060 0 0 {name=I2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 480 1090 480 1140 {lab=vssa}
N 480 1060 480 1090 {lab=vssa}
N 440 800 440 1060 {lab=yb}
N 480 830 480 1030 {lab=set}
N 480 930 780 930 {lab=set}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 800 0 0 {name=G2PA l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 900 770 900 700 {lab=vdda}
N 900 800 900 770 {lab=vdda}
N 780 800 780 1060 {lab=set}
N 780 800 860 800 {lab=set}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1060 0 0 {name=G2NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 780 1060 860 1060 {lab=set}
N 900 1090 900 1140 {lab=vssa}
N 900 1060 900 1090 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 920 0 1 {name=G2PB l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 900 920 850 920 {lab=vdda}
C {lab_pin.sym} 850 920 0 0 {name=l7 sig_type=std_logic lab=vdda text_size_0=0.2}
N 940 920 1160 920 {lab=q}
N 1160 920 1160 1060 {lab=q}
N 1160 1060 1140 1060 {lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1060 0 1 {name=G2NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1100 1090 1100 1140 {lab=vssa}
N 1100 1060 1100 1090 {lab=vssa}
N 900 830 900 890 {lab=g2mid}
N 900 950 900 1030 {lab=qb}
N 900 1030 1340 1030 {lab=qb}
T {series pair at twice
the width
armed, set 0 V,
qb 3.3 V} 990 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 800 0 1 {name=G1PA l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1600 770 1600 700 {lab=vdda}
N 1600 800 1600 770 {lab=vdda}
N 1640 800 1720 800 {lab=reset}
N 1720 800 1720 1060 {lab=reset}
N 1720 1060 1640 1060 {lab=reset}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1060 0 1 {name=G1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1600 1090 1600 1140 {lab=vssa}
N 1600 1060 1600 1090 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 920 0 0 {name=G1PB l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1600 920 1650 920 {lab=vdda}
C {lab_pin.sym} 1650 920 0 1 {name=l8 sig_type=std_logic lab=vdda text_size_0=0.2}
N 1340 740 1340 1060 {lab=qb}
N 1340 1060 1360 1060 {lab=qb}
N 1340 920 1560 920 {lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1060 0 0 {name=G1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1400 1090 1400 1140 {lab=vssa}
N 1400 1060 1400 1090 {lab=vssa}
N 1600 830 1600 890 {lab=g1mid}
N 1600 950 1600 1030 {lab=q}
N 1600 1030 1400 1030 {lab=q}
N 1600 990 1160 990 {lab=q}
T {series pair at twice
the width
armed, q 0 V} 1380 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 800 0 1 {name=I3P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1900 770 1900 700 {lab=vdda}
N 1900 800 1900 770 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1060 0 1 {name=I3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1900 1090 1900 1140 {lab=vssa}
N 1900 1060 1900 1090 {lab=vssa}
N 1940 800 1940 1060 {lab=chg_h}
N 1900 830 1900 1030 {lab=reset}
T {reset is chg_h low
chg_h 3.3 V, reset 0 V
while charging} 1960 775 0 0 0.2 0.2 {}
N 1940 930 2000 930 {lab=chg_h}
N 1900 930 1720 930 {lab=reset}
N 1340 740 2260 740 {lab=qb}
N 2260 740 2260 800 {lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 800 0 0 {name=I4P l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2300 770 2300 700 {lab=vdda}
N 2300 800 2300 770 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1060 0 0 {name=I4N l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2300 1090 2300 1140 {lab=vssa}
N 2300 1060 2300 1090 {lab=vssa}
N 2260 800 2260 1060 {lab=qb}
N 2300 830 2300 1030 {lab=trip_h}
T {drives the steering gate
and I5
armed, trip_h 0 V} 2390 765 0 0 0.2 0.2 {}
N 2300 930 2540 930 {lab=trip_h}
N 2400 930 2400 990 {lab=trip_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 800 0 0 {name=I5P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2580 770 2580 700 {lab=vdda}
N 2580 800 2580 770 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1060 0 0 {name=I5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2580 1090 2580 1140 {lab=vssa}
N 2580 1060 2580 1090 {lab=vssa}
N 2540 800 2540 1060 {lab=trip_h}
N 2580 830 2580 1030 {lab=tripb}
N 2580 930 2820 930 {lab=tripb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 800 0 0 {name=I6P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 1060 0 0 {name=I6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2860 1090 2860 1140 {lab=vssa}
N 2860 1060 2860 1090 {lab=vssa}
N 2820 800 2820 1060 {lab=tripb}
N 2860 830 2860 1030 {lab=csen}
N 2860 930 3200 930 {lab=csen}
T {runs on vddl, wide because
Vsg is only vddl
armed, csen 0 V} 2950 765 0 0 0.2 0.2 {}
T {gate swings 3.3 V,
output 0 to vddl} 2950 1025 0 0 0.2 0.2 {}
C {lab_wire.sym} 1300 210 0 1 {name=l9 sig_type=std_logic lab=outn text_size_0=0.22}
C {lab_wire.sym} 1300 180 0 1 {name=l10 sig_type=std_logic lab=outp text_size_0=0.22}
C {lab_wire.sym} 1040 330 0 1 {name=l11 sig_type=std_logic lab=tail1 text_size_0=0.22}
C {lab_wire.sym} 1740 330 0 1 {name=l12 sig_type=std_logic lab=tail2 text_size_0=0.22}
C {lab_wire.sym} 1740 150 0 1 {name=l13 sig_type=std_logic lab=mid text_size_0=0.22}
C {lab_wire.sym} 2000 160 0 1 {name=l14 sig_type=std_logic lab=x2 text_size_0=0.22}
C {lab_wire.sym} 600 480 0 1 {name=l15 sig_type=std_logic lab=nbias text_size_0=0.22}
C {lab_wire.sym} 2500 260 0 1 {name=l16 sig_type=std_logic lab=y text_size_0=0.22}
C {lab_wire.sym} 300 930 0 1 {name=l17 sig_type=std_logic lab=yb text_size_0=0.22}
C {lab_wire.sym} 600 930 0 1 {name=l18 sig_type=std_logic lab=set text_size_0=0.22}
C {lab_wire.sym} 900 860 0 0 {name=l19 sig_type=std_logic lab=g2mid text_size_0=0.22}
C {lab_wire.sym} 1600 860 0 1 {name=l20 sig_type=std_logic lab=g1mid text_size_0=0.22}
C {lab_wire.sym} 1200 990 0 1 {name=l21 sig_type=std_logic lab=q text_size_0=0.22}
C {lab_wire.sym} 1200 1030 0 1 {name=l22 sig_type=std_logic lab=qb text_size_0=0.22}
C {lab_wire.sym} 1780 930 0 1 {name=l23 sig_type=std_logic lab=reset text_size_0=0.22}
C {lab_wire.sym} 2640 930 0 1 {name=l24 sig_type=std_logic lab=tripb text_size_0=0.22}
N 2860 770 2900 770 {lab=i6mid}
C {lab_pin.sym} 2900 770 0 1 {name=l25 sig_type=std_logic lab=i6mid text_size_0=0.2}
N 2860 800 2900 800 {lab=vddl}
C {lab_pin.sym} 2900 800 0 1 {name=l26 sig_type=std_logic lab=vddl text_size_0=0.2}
T {Supply gate of csen on vddl: noa is high while vdda is absent, and then holds csen low} 160 1230 0 0 0.3 0.3 {}
T {With vdda at 0 V, MU1 is off and MU3 pulls noa to vddl. Rising vdda turns MU1 on against the keeper MU2,
and noa falls at vdda of 1.31, 1.58 and 1.90 V at ss_cold, tt and ff_hot; then MU2 is off and no current flows.
When vdda falls again, MU3 resets noa once vdda is a PMOS threshold below vddl.} 160 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1480 0 0 {name=MU1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 240 1450 280 1450 {lab=noa}
C {lab_pin.sym} 280 1450 0 1 {name=lMU1_t sig_type=std_logic lab=noa text_size_0=0.2}
N 240 1510 280 1510 {lab=vssa}
C {lab_pin.sym} 280 1510 0 1 {name=lMU1_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 240 1480 280 1480 {lab=vssa}
C {lab_pin.sym} 280 1480 0 1 {name=lMU1_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 200 1480 0 0 {name=lMU1_g sig_type=std_logic lab=vdda text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1480 0 0 {name=MU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 500 1450 540 1450 {lab=vddl}
C {lab_pin.sym} 540 1450 0 1 {name=lMU2_t sig_type=std_logic lab=vddl text_size_0=0.2}
N 500 1510 540 1510 {lab=noa}
C {lab_pin.sym} 540 1510 0 1 {name=lMU2_b sig_type=std_logic lab=noa text_size_0=0.2}
N 500 1480 540 1480 {lab=vddl}
C {lab_pin.sym} 540 1480 0 1 {name=lMU2_k sig_type=std_logic lab=vddl text_size_0=0.2}
C {lab_pin.sym} 460 1480 0 0 {name=lMU2_g sig_type=std_logic lab=aok text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1480 0 0 {name=MU3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 760 1450 800 1450 {lab=vddl}
C {lab_pin.sym} 800 1450 0 1 {name=lMU3_t sig_type=std_logic lab=vddl text_size_0=0.2}
N 760 1510 800 1510 {lab=noa}
C {lab_pin.sym} 800 1510 0 1 {name=lMU3_b sig_type=std_logic lab=noa text_size_0=0.2}
N 760 1480 800 1480 {lab=vddl}
C {lab_pin.sym} 800 1480 0 1 {name=lMU3_k sig_type=std_logic lab=vddl text_size_0=0.2}
C {lab_pin.sym} 720 1480 0 0 {name=lMU3_g sig_type=std_logic lab=vdda text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1420 0 0 {name=MU4P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1020 1390 1060 1390 {lab=vddl}
C {lab_pin.sym} 1060 1390 0 1 {name=lMU4P_t sig_type=std_logic lab=vddl text_size_0=0.2}
N 1020 1450 1060 1450 {lab=aok}
C {lab_pin.sym} 1060 1450 0 1 {name=lMU4P_b sig_type=std_logic lab=aok text_size_0=0.2}
N 1020 1420 1060 1420 {lab=vddl}
C {lab_pin.sym} 1060 1420 0 1 {name=lMU4P_k sig_type=std_logic lab=vddl text_size_0=0.2}
C {lab_pin.sym} 980 1420 0 0 {name=lMU4P_g sig_type=std_logic lab=noa text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1560 0 0 {name=MU4N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1020 1530 1060 1530 {lab=aok}
C {lab_pin.sym} 1060 1530 0 1 {name=lMU4N_t sig_type=std_logic lab=aok text_size_0=0.2}
N 1020 1590 1060 1590 {lab=vssa}
C {lab_pin.sym} 1060 1590 0 1 {name=lMU4N_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 1020 1560 1060 1560 {lab=vssa}
C {lab_pin.sym} 1060 1560 0 1 {name=lMU4N_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 980 1560 0 0 {name=lMU4N_g sig_type=std_logic lab=noa text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1420 0 0 {name=I6PA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1320 1390 1360 1390 {lab=vddl}
C {lab_pin.sym} 1360 1390 0 1 {name=lI6PA_t sig_type=std_logic lab=vddl text_size_0=0.2}
N 1320 1450 1360 1450 {lab=i6mid}
C {lab_pin.sym} 1360 1450 0 1 {name=lI6PA_b sig_type=std_logic lab=i6mid text_size_0=0.2}
N 1320 1420 1360 1420 {lab=vddl}
C {lab_pin.sym} 1360 1420 0 1 {name=lI6PA_k sig_type=std_logic lab=vddl text_size_0=0.2}
C {lab_pin.sym} 1280 1420 0 0 {name=lI6PA_g sig_type=std_logic lab=noa text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1560 0 0 {name=I6NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1320 1530 1360 1530 {lab=csen}
C {lab_pin.sym} 1360 1530 0 1 {name=lI6NA_t sig_type=std_logic lab=csen text_size_0=0.2}
N 1320 1590 1360 1590 {lab=vssa}
C {lab_pin.sym} 1360 1590 0 1 {name=lI6NA_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 1320 1560 1360 1560 {lab=vssa}
C {lab_pin.sym} 1360 1560 0 1 {name=lI6NA_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 1280 1560 0 0 {name=lI6NA_g sig_type=std_logic lab=noa text_size_0=0.2}
T {MU1 1u/4u, weak against MU2
MU2 1u/0.5u keeper
MU3 1u/0.5u reset while vdda < vddl - Vtp
MU4 inverter to aok
I6PA 4u/0.4u header of I6P, which is 4u/0.4u too, I6NA pulls csen low;
with I6P and I6N they make csen = NOR(tripb, noa)} 160 1640 0 0 0.2 0.2 {}
T {Power-down: pd_h high, pd_hb low} 2000 1230 0 0 0.3 0.3 {}
T {MD1 takes ibias to vdda and MD2 nbias to vssa, so every tail is off. MD3 takes y to vssa and MD4 x2 to vdda,
so the slicer and M9 rest at the rails and set stays low; MD5 clears the latch through q, which holds trip_h and csen low.} 2000 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 1480 0 0 {name=MD1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2080 1450 2120 1450 {lab=vdda}
C {lab_pin.sym} 2120 1450 0 1 {name=lMD1_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 2080 1510 2120 1510 {lab=ibias}
C {lab_pin.sym} 2120 1510 0 1 {name=lMD1_b sig_type=std_logic lab=ibias text_size_0=0.2}
N 2080 1480 2120 1480 {lab=vdda}
C {lab_pin.sym} 2120 1480 0 1 {name=lMD1_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2040 1480 0 0 {name=lMD1_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 1480 0 0 {name=MD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2340 1450 2380 1450 {lab=nbias}
C {lab_pin.sym} 2380 1450 0 1 {name=lMD2_t sig_type=std_logic lab=nbias text_size_0=0.2}
N 2340 1510 2380 1510 {lab=vssa}
C {lab_pin.sym} 2380 1510 0 1 {name=lMD2_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 2340 1480 2380 1480 {lab=vssa}
C {lab_pin.sym} 2380 1480 0 1 {name=lMD2_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 2300 1480 0 0 {name=lMD2_g sig_type=std_logic lab=pd_h text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1480 0 0 {name=MD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2600 1450 2640 1450 {lab=y}
C {lab_pin.sym} 2640 1450 0 1 {name=lMD3_t sig_type=std_logic lab=y text_size_0=0.2}
N 2600 1510 2640 1510 {lab=vssa}
C {lab_pin.sym} 2640 1510 0 1 {name=lMD3_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 2600 1480 2640 1480 {lab=vssa}
C {lab_pin.sym} 2640 1480 0 1 {name=lMD3_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 2560 1480 0 0 {name=lMD3_g sig_type=std_logic lab=pd_h text_size_0=0.2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 1480 0 0 {name=MD4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 2860 1450 2900 1450 {lab=vdda}
C {lab_pin.sym} 2900 1450 0 1 {name=lMD4_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 2860 1510 2900 1510 {lab=x2}
C {lab_pin.sym} 2900 1510 0 1 {name=lMD4_b sig_type=std_logic lab=x2 text_size_0=0.2}
N 2860 1480 2900 1480 {lab=vdda}
C {lab_pin.sym} 2900 1480 0 1 {name=lMD4_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 2820 1480 0 0 {name=lMD4_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1480 0 0 {name=MD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 3120 1450 3160 1450 {lab=q}
C {lab_pin.sym} 3160 1450 0 1 {name=lMD5_t sig_type=std_logic lab=q text_size_0=0.2}
N 3120 1510 3160 1510 {lab=vssa}
C {lab_pin.sym} 3160 1510 0 1 {name=lMD5_b sig_type=std_logic lab=vssa text_size_0=0.2}
N 3120 1480 3160 1480 {lab=vssa}
C {lab_pin.sym} 3160 1480 0 1 {name=lMD5_k sig_type=std_logic lab=vssa text_size_0=0.2}
C {lab_pin.sym} 3080 1480 0 0 {name=lMD5_g sig_type=std_logic lab=pd_h text_size_0=0.2}
