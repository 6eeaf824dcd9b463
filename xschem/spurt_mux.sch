v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_ch0 lab=ch0}
C {iopin.sym} -200 -180 0 0 {name=p_ch1 lab=ch1}
C {iopin.sym} -200 -160 0 0 {name=p_ch2 lab=ch2}
C {iopin.sym} -200 -140 0 0 {name=p_ch3 lab=ch3}
C {iopin.sym} -200 -120 0 0 {name=p_vc lab=vc}
C {ipin.sym} -200 -100 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} -200 -80 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} -200 -60 0 0 {name=p_sel2 lab=sel2}
C {ipin.sym} -200 -40 0 0 {name=p_sel3 lab=sel3}
C {ipin.sym} -200 -20 0 0 {name=p_dsw lab=dsw}
C {ipin.sym} -200 0 0 0 {name=p_chg lab=chg}
C {ipin.sym} -200 20 0 0 {name=p_d1 lab=d1}
C {ipin.sym} -200 40 0 0 {name=p_d0 lab=d0}
C {opin.sym} -200 60 0 0 {name=p_chg_h lab=chg_h}
C {opin.sym} -200 80 0 0 {name=p_d1_hb lab=d1_hb}
C {opin.sym} -200 100 0 0 {name=p_d0_hb lab=d0_hb}
C {iopin.sym} -200 120 0 0 {name=p_vddl lab=vddl}
C {iopin.sym} -200 140 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -200 160 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MNT0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ch0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel0_h}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vc}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vssa}
T {TG NMOS, under 2 kOhm with the PMOS at 3.0 V} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPT0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=ch0}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sel0_hb}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vc}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {TG PMOS carries the top of the ramp} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNR0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=ch0}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=sel0_hb}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vssa}
T {reset, under 1 kOhm at 3.0 V} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNT1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=ch1}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=sel1_h}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=vc}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vssa}
T {TG NMOS, under 2 kOhm with the PMOS at 3.0 V} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MPT1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l17 lab=ch1}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=sel1_hb}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=vc}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=vdda}
T {TG PMOS carries the top of the ramp} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=ch1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=sel1_hb}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vssa}
T {reset, under 1 kOhm at 3.0 V} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MNT2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 lab=ch2}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=sel2_h}
C {lab_pin.sym} 120 230 0 1 {name=l27 lab=vc}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vssa}
T {TG NMOS, under 2 kOhm with the PMOS at 3.0 V} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPT2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l29 lab=ch2}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=sel2_hb}
C {lab_pin.sym} 520 170 0 1 {name=l31 lab=vc}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=vdda}
T {TG PMOS carries the top of the ramp} 540 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=ch2}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=sel2_hb}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vssa}
T {reset, under 1 kOhm at 3.0 V} 940 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MNT3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=ch3}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=sel3_h}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=vc}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=vssa}
T {TG NMOS, under 2 kOhm with the PMOS at 3.0 V} 1340 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MPT3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l41 lab=ch3}
C {lab_pin.sym} 1680 200 0 0 {name=l42 lab=sel3_hb}
C {lab_pin.sym} 1720 170 0 1 {name=l43 lab=vc}
C {lab_pin.sym} 1720 200 0 1 {name=l44 lab=vdda}
T {TG PMOS carries the top of the ramp} 1740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=ch3}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=sel3_hb}
C {lab_pin.sym} 2120 230 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vssa}
T {reset, under 1 kOhm at 3.0 V} 2140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l49 lab=vc}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=dsw_h}
C {lab_pin.sym} 120 430 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 120 400 0 1 {name=l52 lab=vssa}
T {empties vc and the TG drains in one cycle} 140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MNH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=lh0d lab=vc}
C {lab_pin.sym} 80 1000 0 0 {name=lh0g lab=sel0_hb}
C {lab_pin.sym} 120 1030 0 1 {name=lh0s lab=hold1}
C {lab_pin.sym} 120 1000 0 1 {name=lh0b lab=vssa}
T {holds vc at ground while no channel is selected, so vc always has a DC path} 140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=MNH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=lh1d lab=hold1}
C {lab_pin.sym} 480 1000 0 0 {name=lh1g lab=sel1_hb}
C {lab_pin.sym} 520 1030 0 1 {name=lh1s lab=hold2}
C {lab_pin.sym} 520 1000 0 1 {name=lh1b lab=vssa}
T {stack of four, off whenever one channel is selected} 540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=lh2d lab=hold2}
C {lab_pin.sym} 880 1000 0 0 {name=lh2g lab=sel2_hb}
C {lab_pin.sym} 920 1030 0 1 {name=lh2s lab=hold3}
C {lab_pin.sym} 920 1000 0 1 {name=lh2b lab=vssa}
T {stack} 940 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1000 0 0 {name=MNH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=lh3d lab=hold3}
C {lab_pin.sym} 1280 1000 0 0 {name=lh3g lab=sel3_hb}
C {lab_pin.sym} 1320 1030 0 1 {name=lh3s lab=vssa}
C {lab_pin.sym} 1320 1000 0 1 {name=lh3b lab=vssa}
T {stack} 1340 1045 0 0 0.15 0.15 {}
C {spurt_ls.sym} 500 400 0 0 {name=xsel0}
C {lab_pin.sym} 560 340 0 1 {name=l53 lab=sel0}
C {lab_pin.sym} 560 360 0 1 {name=l54 lab=sel0_h}
C {lab_pin.sym} 560 380 0 1 {name=l55 lab=sel0_hb}
C {lab_pin.sym} 560 400 0 1 {name=l56 lab=vddl}
C {lab_pin.sym} 560 420 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 560 440 0 1 {name=l58 lab=vssa}
C {spurt_ls.sym} 900 400 0 0 {name=xsel1}
C {lab_pin.sym} 960 340 0 1 {name=l59 lab=sel1}
C {lab_pin.sym} 960 360 0 1 {name=l60 lab=sel1_h}
C {lab_pin.sym} 960 380 0 1 {name=l61 lab=sel1_hb}
C {lab_pin.sym} 960 400 0 1 {name=l62 lab=vddl}
C {lab_pin.sym} 960 420 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 960 440 0 1 {name=l64 lab=vssa}
C {spurt_ls.sym} 1300 400 0 0 {name=xsel2}
C {lab_pin.sym} 1360 340 0 1 {name=l65 lab=sel2}
C {lab_pin.sym} 1360 360 0 1 {name=l66 lab=sel2_h}
C {lab_pin.sym} 1360 380 0 1 {name=l67 lab=sel2_hb}
C {lab_pin.sym} 1360 400 0 1 {name=l68 lab=vddl}
C {lab_pin.sym} 1360 420 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1360 440 0 1 {name=l70 lab=vssa}
C {spurt_ls.sym} 1700 400 0 0 {name=xsel3}
C {lab_pin.sym} 1760 340 0 1 {name=l71 lab=sel3}
C {lab_pin.sym} 1760 360 0 1 {name=l72 lab=sel3_h}
C {lab_pin.sym} 1760 380 0 1 {name=l73 lab=sel3_hb}
C {lab_pin.sym} 1760 400 0 1 {name=l74 lab=vddl}
C {lab_pin.sym} 1760 420 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1760 440 0 1 {name=l76 lab=vssa}
C {spurt_ls.sym} 2100 400 0 0 {name=xdsw}
C {lab_pin.sym} 2160 340 0 1 {name=l77 lab=dsw}
C {lab_pin.sym} 2160 360 0 1 {name=l78 lab=dsw_h}
C {lab_pin.sym} 2160 380 0 1 {name=l79 lab=dsw_hb}
C {lab_pin.sym} 2160 400 0 1 {name=l80 lab=vddl}
C {lab_pin.sym} 2160 420 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 2160 440 0 1 {name=l82 lab=vssa}
C {spurt_ls.sym} 100 600 0 0 {name=xchg}
C {lab_pin.sym} 160 540 0 1 {name=l83 lab=chg}
C {lab_pin.sym} 160 560 0 1 {name=l84 lab=chg_h}
C {lab_pin.sym} 160 580 0 1 {name=l85 lab=chg_hb}
C {lab_pin.sym} 160 600 0 1 {name=l86 lab=vddl}
C {lab_pin.sym} 160 620 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 160 640 0 1 {name=l88 lab=vssa}
C {spurt_ls.sym} 500 600 0 0 {name=xd1}
C {lab_pin.sym} 560 540 0 1 {name=l89 lab=d1}
C {lab_pin.sym} 560 560 0 1 {name=l90 lab=d1_h}
C {lab_pin.sym} 560 580 0 1 {name=l91 lab=d1_hb}
C {lab_pin.sym} 560 600 0 1 {name=l92 lab=vddl}
C {lab_pin.sym} 560 620 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 560 640 0 1 {name=l94 lab=vssa}
C {spurt_ls.sym} 900 600 0 0 {name=xd0}
C {lab_pin.sym} 960 540 0 1 {name=l95 lab=d0}
C {lab_pin.sym} 960 560 0 1 {name=l96 lab=d0_h}
C {lab_pin.sym} 960 580 0 1 {name=l97 lab=d0_hb}
C {lab_pin.sym} 960 600 0 1 {name=l98 lab=vddl}
C {lab_pin.sym} 960 620 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 960 640 0 1 {name=l100 lab=vssa}
C {capa.sym} 1300 600 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} 1300 570 0 1 {name=l101 lab=vc}
C {lab_pin.sym} 1300 630 0 1 {name=l102 lab=vssa}
T {vc bus past four TGs} 1340 645 0 0 0.15 0.15 {}
C {capa.sym} 1700 600 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1700 570 0 1 {name=l103 lab=ch0}
C {lab_pin.sym} 1700 630 0 1 {name=l104 lab=vssa}
T {pad-side wire} 1740 645 0 0 0.15 0.15 {}
C {capa.sym} 2100 600 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2100 570 0 1 {name=l105 lab=ch1}
C {lab_pin.sym} 2100 630 0 1 {name=l106 lab=vssa}
T {pad-side wire} 2140 645 0 0 0.15 0.15 {}
C {capa.sym} 100 800 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 100 770 0 1 {name=l107 lab=ch2}
C {lab_pin.sym} 100 830 0 1 {name=l108 lab=vssa}
T {pad-side wire} 140 845 0 0 0.15 0.15 {}
C {capa.sym} 500 800 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 500 770 0 1 {name=l109 lab=ch3}
C {lab_pin.sym} 500 830 0 1 {name=l110 lab=vssa}
T {pad-side wire} 540 845 0 0 0.15 0.15 {}
