v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=vinp}
C {ipin.sym} 40 80 0 0 {name=p2 lab=vinn}
C {opin.sym} 40 120 0 0 {name=p3 lab=vout}
C {iopin.sym} 40 160 0 0 {name=p4 lab=ibias}
C {iopin.sym} 40 200 0 0 {name=p5 lab=vdda}
C {iopin.sym} 40 240 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 280 100 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vdda}
T {bias diode, 2.5 uA, long L for mirror accuracy} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MT l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=tailp}
C {lab_pin.sym} 720 70 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 680 100 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=vdda}
T {input tail 5 uA} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPBN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 1120 70 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 1080 100 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=vdda}
T {1.25 uA to vbn} 1060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPNC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l13 lab=vbnc}
C {lab_pin.sym} 1520 70 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 1480 100 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1520 100 0 1 {name=l16 lab=vdda}
T {1.25 uA to vbnc} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPSW l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l17 lab=vsw}
C {lab_pin.sym} 1920 70 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 1880 100 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1920 100 0 1 {name=l20 lab=vdda}
T {1.25 uA to vsw} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=MPAN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l21 lab=vabn}
C {lab_pin.sym} 2320 70 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 2280 100 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 2320 100 0 1 {name=l24 lab=vdda}
T {2.5 uA to class-AB NMOS stack} 2260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 0 {name=MNBN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 320 380 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 280 350 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 320 350 0 1 {name=l28 lab=vssa}
T {NMOS bias diode} 260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=MNPC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 720 380 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 680 350 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 720 350 0 1 {name=l32 lab=vssa}
T {1.25 uA for vbpc} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 350 0 0 {name=MNAP l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l33 lab=vabp}
C {lab_pin.sym} 1120 380 0 1 {name=l34 lab=vssa}
C {lab_pin.sym} 1080 350 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1120 350 0 1 {name=l36 lab=vssa}
T {2.5 uA for class-AB PMOS stack} 1060 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 350 0 0 {name=MBPC l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 380 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 1520 320 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1480 350 0 0 {name=l39 lab=vbpc}
C {lab_pin.sym} 1520 350 0 1 {name=l40 lab=vdda}
T {splits headroom between MP1 and MP3 at ff_hot} 1460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 350 0 0 {name=MBNC l=15u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 320 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 1920 380 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 1880 350 0 0 {name=l43 lab=vbnc}
C {lab_pin.sym} 1920 350 0 1 {name=l44 lab=vssa}
T {holds b1 b2 near 0.4 V, below the PMOS pair drain limit} 1860 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 350 0 0 {name=MBSW l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 320 0 1 {name=l45 lab=vsw}
C {lab_pin.sym} 2320 380 0 1 {name=l46 lab=vssa}
C {lab_pin.sym} 2280 350 0 0 {name=l47 lab=vsw}
C {lab_pin.sym} 2320 350 0 1 {name=l48 lab=vssa}
T {switch point near vcm = 1.1 V} 2260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MAB1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=pab}
C {lab_pin.sym} 320 570 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=pab}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=vdda}
T {MPO replica, sets about 10 uA quiescent} 260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MAB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l53 lab=vabp}
C {lab_pin.sym} 720 570 0 1 {name=l54 lab=pab}
C {lab_pin.sym} 680 600 0 0 {name=l55 lab=vabp}
C {lab_pin.sym} 720 600 0 1 {name=l56 lab=vdda}
T {MA replica} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MNB1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l57 lab=nab}
C {lab_pin.sym} 1120 630 0 1 {name=l58 lab=vssa}
C {lab_pin.sym} 1080 600 0 0 {name=l59 lab=nab}
C {lab_pin.sym} 1120 600 0 1 {name=l60 lab=vssa}
T {MNO replica at 1/4} 1060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MNB2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=vabn}
C {lab_pin.sym} 1520 630 0 1 {name=l62 lab=nab}
C {lab_pin.sym} 1480 600 0 0 {name=l63 lab=vabn}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vssa}
T {MB replica} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 600 0 0 {name=MPI1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l65 lab=b1}
C {lab_pin.sym} 1920 570 0 1 {name=l66 lab=tailp}
C {lab_pin.sym} 1880 600 0 0 {name=l67 lab=vinn}
C {lab_pin.sym} 1920 600 0 1 {name=l68 lab=tailp}
T {40 um2, weak inversion, sets 1 mV of the offset sigma} 1860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MPI2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 2320 570 0 1 {name=l70 lab=tailp}
C {lab_pin.sym} 2280 600 0 0 {name=l71 lab=vinp}
C {lab_pin.sym} 2320 600 0 1 {name=l72 lab=tailp}
T {40 um2, weak inversion, sets 1 mV of the offset sigma} 2260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 850 0 0 {name=MSW l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l73 lab=swd}
C {lab_pin.sym} 320 820 0 1 {name=l74 lab=tailp}
C {lab_pin.sym} 280 850 0 0 {name=l75 lab=vsw}
C {lab_pin.sym} 320 850 0 1 {name=l76 lab=tailp}
T {same size as the pair, takes the tail above vsw} 260 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=MNT1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 820 0 1 {name=l77 lab=swd}
C {lab_pin.sym} 720 880 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 680 850 0 0 {name=l79 lab=swd}
C {lab_pin.sym} 720 850 0 1 {name=l80 lab=vssa}
T {1:1 tail mirror, Vdsat 0.2 V} 660 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 850 0 0 {name=MKA l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 880 0 1 {name=lka1 lab=swd}
C {lab_pin.sym} 2720 820 0 1 {name=lka2 lab=vdda}
C {lab_pin.sym} 2680 850 0 0 {name=lka3 lab=ibias}
C {lab_pin.sym} 2720 850 0 1 {name=lka4 lab=vdda}
T {keep-alive, about 80 nA into swd, so the switch node is never left at zero current} 2660 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 850 0 0 {name=MNT2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l81 lab=tailn}
C {lab_pin.sym} 1120 880 0 1 {name=l82 lab=vssa}
C {lab_pin.sym} 1080 850 0 0 {name=l83 lab=swd}
C {lab_pin.sym} 1120 850 0 1 {name=l84 lab=vssa}
T {1:1 tail mirror, Vdsat 0.2 V} 1060 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 850 0 0 {name=MNI1 l=4u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 820 0 1 {name=l85 lab=fa1}
C {lab_pin.sym} 1520 880 0 1 {name=l86 lab=tailn}
C {lab_pin.sym} 1480 850 0 0 {name=l87 lab=vinn}
C {lab_pin.sym} 1520 850 0 1 {name=l88 lab=vssa}
T {100 um2 for 0.9 mV of offset sigma, weak inversion} 1460 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 850 0 0 {name=MNI2 l=4u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 820 0 1 {name=l89 lab=fa2}
C {lab_pin.sym} 1920 880 0 1 {name=l90 lab=tailn}
C {lab_pin.sym} 1880 850 0 0 {name=l91 lab=vinp}
C {lab_pin.sym} 1920 850 0 1 {name=l92 lab=vssa}
T {100 um2 for 0.9 mV of offset sigma, weak inversion} 1860 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 850 0 0 {name=MP1 l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 880 0 1 {name=l93 lab=fa1}
C {lab_pin.sym} 2320 820 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 2280 850 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 2320 850 0 1 {name=l96 lab=vdda}
T {7.2 uA, 384 um2, W/L held for headroom} 2260 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MP2 l=8u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l97 lab=fa2}
C {lab_pin.sym} 320 1070 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 280 1100 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 320 1100 0 1 {name=l100 lab=vdda}
T {7.2 uA, 384 um2, W/L held for headroom} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1100 0 0 {name=MP3 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l101 lab=c1}
C {lab_pin.sym} 720 1070 0 1 {name=l102 lab=fa1}
C {lab_pin.sym} 680 1100 0 0 {name=l103 lab=vbpc}
C {lab_pin.sym} 720 1100 0 1 {name=l104 lab=vdda}
T {cascode, low Vdsat} 660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1100 0 0 {name=MP4 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 1120 1070 0 1 {name=l106 lab=fa2}
C {lab_pin.sym} 1080 1100 0 0 {name=l107 lab=vbpc}
C {lab_pin.sym} 1120 1100 0 1 {name=l108 lab=vdda}
T {cascode, low Vdsat} 1060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=MF1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l109 lab=d1}
C {lab_pin.sym} 1520 1070 0 1 {name=l110 lab=c1}
C {lab_pin.sym} 1480 1100 0 0 {name=l111 lab=vabp}
C {lab_pin.sym} 1520 1100 0 1 {name=l112 lab=vdda}
T {floating source, wide to keep c1 low} 1460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1100 0 0 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l113 lab=c1}
C {lab_pin.sym} 1920 1130 0 1 {name=l114 lab=d1}
C {lab_pin.sym} 1880 1100 0 0 {name=l115 lab=vabn}
C {lab_pin.sym} 1920 1100 0 1 {name=l116 lab=vssa}
T {floating source, MB copy} 1860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1100 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 1 {name=l117 lab=d2}
C {lab_pin.sym} 2320 1070 0 1 {name=l118 lab=c2}
C {lab_pin.sym} 2280 1100 0 0 {name=l119 lab=vabp}
C {lab_pin.sym} 2320 1100 0 1 {name=l120 lab=vdda}
T {class-AB control} 2260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1350 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l121 lab=c2}
C {lab_pin.sym} 320 1380 0 1 {name=l122 lab=d2}
C {lab_pin.sym} 280 1350 0 0 {name=l123 lab=vabn}
C {lab_pin.sym} 320 1350 0 1 {name=l124 lab=vssa}
T {class-AB control} 260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1350 0 0 {name=MN3 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1320 0 1 {name=l125 lab=d1}
C {lab_pin.sym} 720 1380 0 1 {name=l126 lab=b1}
C {lab_pin.sym} 680 1350 0 0 {name=l127 lab=vbnc}
C {lab_pin.sym} 720 1350 0 1 {name=l128 lab=vssa}
T {cascode} 660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1350 0 0 {name=MN4 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1320 0 1 {name=l129 lab=d2}
C {lab_pin.sym} 1120 1380 0 1 {name=l130 lab=b2}
C {lab_pin.sym} 1080 1350 0 0 {name=l131 lab=vbnc}
C {lab_pin.sym} 1120 1350 0 1 {name=l132 lab=vssa}
T {cascode} 1060 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1350 0 0 {name=MN1 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 1 {name=l133 lab=b1}
C {lab_pin.sym} 1520 1380 0 1 {name=l134 lab=vssa}
C {lab_pin.sym} 1480 1350 0 0 {name=l135 lab=d1}
C {lab_pin.sym} 1520 1350 0 1 {name=l136 lab=vssa}
T {200 um2, W/L 2 for 0.4 V drains, ratio gm/gm_in sets offset} 1460 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1350 0 0 {name=MN2 l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1320 0 1 {name=l137 lab=b2}
C {lab_pin.sym} 1920 1380 0 1 {name=l138 lab=vssa}
C {lab_pin.sym} 1880 1350 0 0 {name=l139 lab=d1}
C {lab_pin.sym} 1920 1350 0 1 {name=l140 lab=vssa}
T {200 um2, W/L 2 for 0.4 V drains, ratio gm/gm_in sets offset} 1860 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1350 0 0 {name=MPO l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1380 0 1 {name=l141 lab=vout}
C {lab_pin.sym} 2320 1320 0 1 {name=l142 lab=vdda}
C {lab_pin.sym} 2280 1350 0 0 {name=l143 lab=c2}
C {lab_pin.sym} 2320 1350 0 1 {name=l144 lab=vdda}
T {sources 20 uA at vout = 2.0 V, ss_cold} 2260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MNO l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l145 lab=vout}
C {lab_pin.sym} 320 1630 0 1 {name=l146 lab=vssa}
C {lab_pin.sym} 280 1600 0 0 {name=l147 lab=d2}
C {lab_pin.sym} 320 1600 0 1 {name=l148 lab=vssa}
T {sinks 20 uA at vout = 0.05 V in triode} 260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1850 0 0 {name=CC1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1820 0 1 {name=l149 lab=c2}
C {lab_pin.sym} 300 1880 0 1 {name=l150 lab=cz1}
T {0.5 pF, UGB 2 to 7.5 MHz over the pair regions} 320 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1850 0 0 {name=RZ1 w=1u l=100u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1820 0 1 {name=l151 lab=cz1}
C {lab_pin.sym} 700 1880 0 1 {name=l152 lab=vout}
T {26k, LHP zero near 2 x UGB} 720 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1850 0 0 {name=CC2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1820 0 1 {name=l153 lab=d2}
C {lab_pin.sym} 1100 1880 0 1 {name=l154 lab=cz2}
T {0.5 pF, UGB 2 to 7.5 MHz over the pair regions} 1120 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1850 0 0 {name=RZ2 w=1u l=100u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1820 0 1 {name=l155 lab=cz2}
C {lab_pin.sym} 1500 1880 0 1 {name=l156 lab=vout}
T {26k, LHP zero near 2 x UGB} 1520 1850 0 0 0.2 0.2 {}
