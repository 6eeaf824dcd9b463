v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_iref_p lab=iref_p}
C {iopin.sym} -200 -180 0 0 {name=p_vc lab=vc}
C {iopin.sym} -200 -160 0 0 {name=p_vcp lab=vcp}
C {ipin.sym} -200 -140 0 0 {name=p_chg_h lab=chg_h}
C {ipin.sym} -200 -120 0 0 {name=p_trip_h lab=trip_h}
C {iopin.sym} -200 -100 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -200 -80 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=m0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=iref_p}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdda}
T {master, 32 um2 for 1:1 matching, Vov near 0.15 V} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP0C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=iref_p}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=m0}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {master cascode keeps Vds of MP0 equal to MP1} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=s0}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=iref_p}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdda}
T {slave, same as MP0} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=s0}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vdda}
T {slave cascode, gm ro gain for over 100 MOhm out} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MPSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l17 lab=vc}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=steer_b}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=x}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=vdda}
T {steer to vc, a cascode at low Vc and a switch at high Vc} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPSD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=steer}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=x}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
T {steer to vcp, same as MPSC so x stays put} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=iref_p}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vdda}
T {1:8 of Ip into the NMOS diode} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=vssa}
T {NMOS reference for the dump leg} 540 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=pcas}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vssa}
T {0.6 uA through the cascode bias diode} 940 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MP4 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l37 lab=pcas}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 1320 170 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=vdda}
T {weak diode, sets Vsd of MP0 and MP1 near 0.17 V at 3.0 V} 1340 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l41 lab=ncas}
C {lab_pin.sym} 1680 200 0 0 {name=l42 lab=iref_p}
C {lab_pin.sym} 1720 170 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1720 200 0 1 {name=l44 lab=vdda}
T {1:8 of Ip for the NMOS cascode bias} 1740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MN5 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=ncas}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=ncas}
C {lab_pin.sym} 2120 230 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vssa}
T {weak diode for the dump-leg cascode gate} 2140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MN4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l49 lab=d0}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 120 430 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 120 400 0 1 {name=l52 lab=vssa}
T {8:1 of MN2, In near Ip} 140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MN4C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l53 lab=vcp}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 520 430 0 1 {name=l55 lab=d0}
C {lab_pin.sym} 520 400 0 1 {name=l56 lab=vssa}
T {cascode of the dump leg} 540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l57 lab=trip_hb}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=trip_h}
C {lab_pin.sym} 920 370 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 920 400 0 1 {name=l60 lab=vdda}
T {inverter} 940 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l61 lab=trip_hb}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=trip_h}
C {lab_pin.sym} 1320 430 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1320 400 0 1 {name=l64 lab=vssa}
T {inverter} 1340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 0 {name=MPN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l65 lab=steer_b}
C {lab_pin.sym} 1680 400 0 0 {name=l66 lab=chg_h}
C {lab_pin.sym} 1720 370 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1720 400 0 1 {name=l68 lab=vdda}
T {NAND pull-up} 1740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l69 lab=steer_b}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=trip_hb}
C {lab_pin.sym} 2120 370 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=vdda}
T {NAND pull-up} 2140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l73 lab=steer_b}
C {lab_pin.sym} 80 600 0 0 {name=l74 lab=chg_h}
C {lab_pin.sym} 120 630 0 1 {name=l75 lab=nand_mid}
C {lab_pin.sym} 120 600 0 1 {name=l76 lab=vssa}
T {NAND stack, 2x for the series pair} 140 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l77 lab=nand_mid}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=trip_hb}
C {lab_pin.sym} 520 630 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l80 lab=vssa}
T {NAND stack} 540 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l81 lab=steer}
C {lab_pin.sym} 880 600 0 0 {name=l82 lab=steer_b}
C {lab_pin.sym} 920 570 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 920 600 0 1 {name=l84 lab=vdda}
T {inverter} 940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l85 lab=steer}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=steer_b}
C {lab_pin.sym} 1320 630 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1320 600 0 1 {name=l88 lab=vssa}
T {inverter} 1340 645 0 0 0.15 0.15 {}
