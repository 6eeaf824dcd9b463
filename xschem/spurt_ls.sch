v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p_in lab=in}
C {opin.sym} -200 -180 0 0 {name=p_out lab=out}
C {opin.sym} -200 -160 0 0 {name=p_outb lab=outb}
C {iopin.sym} -200 -140 0 0 {name=p_vddl lab=vddl}
C {iopin.sym} -200 -120 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -200 -100 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vddl}
T {input inverter on vddl, 6 uA at 1.08 V ss_cold} 140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vssa}
T {pull-down of the input inverter} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vssa}
T {wins over the pull-up at 1.08 V gate drive} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vssa}
T {matches MNA} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MPA l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l17 lab=xb}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=vdda}
T {weak cross-coupled pull-up, ratio 1:10 to MNA} 1740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPB l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
T {matches MPA} 2140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MPO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l25 lab=out}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 120 170 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vdda}
T {output driver, a few gate loads} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=vssa}
T {output driver} 540 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=x}
C {lab_pin.sym} 920 170 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vdda}
T {complement driver} 940 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=vssa}
T {complement driver} 1340 245 0 0 0.15 0.15 {}
C {capa.sym} 1700 200 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=x}
C {lab_pin.sym} 1700 230 0 1 {name=l42 lab=vssa}
T {wire load} 1740 245 0 0 0.15 0.15 {}
C {capa.sym} 2100 200 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 2100 230 0 1 {name=l44 lab=vssa}
T {wire load} 2140 245 0 0 0.15 0.15 {}
C {capa.sym} 100 400 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 100 370 0 1 {name=l45 lab=inb}
C {lab_pin.sym} 100 430 0 1 {name=l46 lab=vssa}
T {wire load} 140 445 0 0 0.15 0.15 {}
