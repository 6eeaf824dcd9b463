v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=chg_h}
C {opin.sym} -400 120 0 0 {name=p4 lab=trip_h}
C {opin.sym} -400 160 0 0 {name=p5 lab=csen}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vddl}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vssa}
T {SPURT comparator and trip latch} -400 -240 0 0 0.6 0.6 {}
T {Bias} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {diode for the 2.5 uA from spurt_iref, long L for mirror accuracy} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=vdda}
T {1:1 copy, 2.5 uA} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=vssa}
T {NMOS reference for every tail, same L as the tails} 60 420 0 0 0.2 0.2 {}
T {Preamplifier} 420 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M3 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 440 -30 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 400 0 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=vdda}
T {diode load, gain gm1/gm3 near 6, L trades noise against headroom at 3.0 V} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M4 l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 860 -30 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 860 0 0 1 {name=l20 lab=vdda}
T {matches M3} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 440 250 0 1 {name=l22 lab=tail1}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=vinp}
C {lab_pin.sym} 440 220 0 1 {name=l24 lab=vssa}
T {wide for gm and noise, 4 uA near weak inversion keeps Vgs low} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 860 250 0 1 {name=l26 lab=tail1}
C {lab_pin.sym} 820 220 0 0 {name=l27 lab=vinn}
C {lab_pin.sym} 860 220 0 1 {name=l28 lab=vssa}
T {matches M1} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=MT1 l=4u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} 440 470 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 400 440 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 440 440 0 1 {name=l32 lab=vssa}
T {8 uA tail, Vds is 2.0 V minus Vgs of M1} 480 420 0 0 0.2 0.2 {}
T {Second stage} 1260 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l33 lab=mid}
C {lab_pin.sym} 1280 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1240 0 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=vdda}
T {mirror diode} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 1700 -30 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 1700 0 0 1 {name=l40 lab=vdda}
T {short L keeps the stage gain near 40 and its lag short} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 220 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 1280 250 0 1 {name=l42 lab=tail2}
C {lab_pin.sym} 1240 220 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1280 220 0 1 {name=l44 lab=vssa}
T {small pair loads the preamplifier lightly, 4 uA each} 1320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 220 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1700 250 0 1 {name=l46 lab=tail2}
C {lab_pin.sym} 1660 220 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1700 220 0 1 {name=l48 lab=vssa}
T {matches M6} 1740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=MT2 l=4u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l49 lab=tail2}
C {lab_pin.sym} 1280 470 0 1 {name=l50 lab=vssa}
C {lab_pin.sym} 1240 440 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1280 440 0 1 {name=l52 lab=vssa}
T {8 uA tail, its ratio to MB2 sets how delay varies with slope} 1320 420 0 0 0.2 0.2 {}
T {Third stage} 2100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l53 lab=y}
C {lab_pin.sym} 2120 -30 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=x2}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=vdda}
T {copy of M8, 4 uA when x2 sits at the mirror voltage} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 220 0 0 {name=MT3 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l57 lab=y}
C {lab_pin.sym} 2120 250 0 1 {name=l58 lab=vssa}
C {lab_pin.sym} 2080 220 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 2120 220 0 1 {name=l60 lab=vssa}
T {4 uA sink, balances M9 at zero input} 2160 200 0 0 0.2 0.2 {}
T {Slicer and trip latch, 3.3 V} 0 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=I1P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l61 lab=yb}
C {lab_pin.sym} 20 850 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} -20 880 0 0 {name=l63 lab=y}
C {lab_pin.sym} 20 880 0 1 {name=l64 lab=vdda}
T {minimum L, PMOS twice the NMOS width} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=I1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=yb}
C {lab_pin.sym} 20 1130 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} -20 1100 0 0 {name=l67 lab=y}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 880 0 0 {name=I2P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l69 lab=set}
C {lab_pin.sym} 440 850 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 400 880 0 0 {name=l71 lab=yb}
C {lab_pin.sym} 440 880 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 0 {name=I2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l73 lab=set}
C {lab_pin.sym} 440 1130 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 400 1100 0 0 {name=l75 lab=yb}
C {lab_pin.sym} 440 1100 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=I3P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 1 {name=l77 lab=reset}
C {lab_pin.sym} 860 850 0 1 {name=l78 lab=vdda}
C {lab_pin.sym} 820 880 0 0 {name=l79 lab=chg_h}
C {lab_pin.sym} 860 880 0 1 {name=l80 lab=vdda}
T {reset is chg_h low} 900 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=I3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 860 1130 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 820 1100 0 0 {name=l83 lab=chg_h}
C {lab_pin.sym} 860 1100 0 1 {name=l84 lab=vssa}
T {Set-dominant NOR latch, trip_h = set OR q} 1260 810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 880 0 0 {name=G1PA l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l85 lab=g1mid}
C {lab_pin.sym} 1280 850 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 1240 880 0 0 {name=l87 lab=reset}
C {lab_pin.sym} 1280 880 0 1 {name=l88 lab=vdda}
T {series pair at twice the width} 1320 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1100 0 0 {name=G1PB l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l89 lab=q}
C {lab_pin.sym} 1280 1070 0 1 {name=l90 lab=g1mid}
C {lab_pin.sym} 1240 1100 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1280 1100 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1320 0 0 {name=G1NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l93 lab=q}
C {lab_pin.sym} 1280 1350 0 1 {name=l94 lab=vssa}
C {lab_pin.sym} 1240 1320 0 0 {name=l95 lab=reset}
C {lab_pin.sym} 1280 1320 0 1 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1320 0 0 {name=G1NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l97 lab=q}
C {lab_pin.sym} 1700 1350 0 1 {name=l98 lab=vssa}
C {lab_pin.sym} 1660 1320 0 0 {name=l99 lab=qb}
C {lab_pin.sym} 1700 1320 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 880 0 0 {name=G2PA l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l101 lab=g2mid}
C {lab_pin.sym} 2120 850 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 2080 880 0 0 {name=l103 lab=set}
C {lab_pin.sym} 2120 880 0 1 {name=l104 lab=vdda}
T {series pair at twice the width} 2160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1100 0 0 {name=G2PB l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 2120 1070 0 1 {name=l106 lab=g2mid}
C {lab_pin.sym} 2080 1100 0 0 {name=l107 lab=q}
C {lab_pin.sym} 2120 1100 0 1 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1320 0 0 {name=G2NA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 2120 1350 0 1 {name=l110 lab=vssa}
C {lab_pin.sym} 2080 1320 0 0 {name=l111 lab=set}
C {lab_pin.sym} 2120 1320 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1320 0 0 {name=G2NB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1290 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 2540 1350 0 1 {name=l114 lab=vssa}
C {lab_pin.sym} 2500 1320 0 0 {name=l115 lab=q}
C {lab_pin.sym} 2540 1320 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 880 0 0 {name=I4P l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 910 0 1 {name=l117 lab=trip_h}
C {lab_pin.sym} 2960 850 0 1 {name=l118 lab=vdda}
C {lab_pin.sym} 2920 880 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 2960 880 0 1 {name=l120 lab=vdda}
T {drives the steering gate and I5} 3000 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1100 0 0 {name=I4N l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1070 0 1 {name=l121 lab=trip_h}
C {lab_pin.sym} 2960 1130 0 1 {name=l122 lab=vssa}
C {lab_pin.sym} 2920 1100 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 2960 1100 0 1 {name=l124 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 880 0 0 {name=I5P l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 910 0 1 {name=l125 lab=tripb}
C {lab_pin.sym} 3380 850 0 1 {name=l126 lab=vdda}
C {lab_pin.sym} 3340 880 0 0 {name=l127 lab=trip_h}
C {lab_pin.sym} 3380 880 0 1 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1100 0 0 {name=I5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1070 0 1 {name=l129 lab=tripb}
C {lab_pin.sym} 3380 1130 0 1 {name=l130 lab=vssa}
C {lab_pin.sym} 3340 1100 0 0 {name=l131 lab=trip_h}
C {lab_pin.sym} 3380 1100 0 1 {name=l132 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 880 0 0 {name=I6P l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 910 0 1 {name=l133 lab=csen}
C {lab_pin.sym} 3800 850 0 1 {name=l134 lab=vddl}
C {lab_pin.sym} 3760 880 0 0 {name=l135 lab=tripb}
C {lab_pin.sym} 3800 880 0 1 {name=l136 lab=vddl}
T {runs on vddl, wide because Vsg is only vddl} 3840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1100 0 0 {name=I6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1070 0 1 {name=l137 lab=csen}
C {lab_pin.sym} 3800 1130 0 1 {name=l138 lab=vssa}
C {lab_pin.sym} 3760 1100 0 0 {name=l139 lab=tripb}
C {lab_pin.sym} 3800 1100 0 1 {name=l140 lab=vssa}
T {gate swings 3.3 V, output 0 to vddl} 3840 1080 0 0 0.2 0.2 {}
T {Wire loads} 0 1680 0 0 0.4 0.4 {}
