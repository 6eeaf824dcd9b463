v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 -120 0 0 {name=p_in lab=in}
C {opin.sym} 1180 -120 0 0 {name=p_out lab=out}
C {opin.sym} 1560 -120 0 0 {name=p_outb lab=outb}
C {iopin.sym} 0 -380 0 1 {name=p_vddl lab=vddl}
C {iopin.sym} 0 -440 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 160 0 1 {name=p_vssa lab=vssa}
N 180 -280 180 -310 {}
N 180 -310 180 -380 {}
N 180 40 180 70 {}
N 180 70 180 160 {}
N 140 -280 120 -280 {}
N 120 -280 120 40 {}
N 120 40 140 40 {}
N 180 -250 180 10 {}
N 20 -120 120 -120 {}
N 480 40 480 70 {}
N 480 70 480 160 {}
N 480 -280 480 -310 {}
N 480 -310 480 -440 {}
N 780 -280 780 -310 {}
N 780 -310 780 -440 {}
N 780 40 780 70 {}
N 780 70 780 160 {}
N 480 -250 480 10 {}
N 780 -250 780 10 {}
N 180 -30 420 -30 {}
N 420 -30 420 40 {}
N 420 40 440 40 {}
N 520 -280 560 -280 {}
N 560 -280 560 -210 {}
N 560 -210 780 -210 {}
N 740 -280 640 -280 {}
N 640 -280 640 -180 {}
N 640 -180 480 -180 {}
N 740 40 720 40 {}
N 1140 -280 1140 -310 {}
N 1140 -310 1140 -440 {}
N 1140 40 1140 70 {}
N 1140 70 1140 160 {}
N 1100 -280 1080 -280 {}
N 1080 -280 1080 40 {}
N 1080 40 1100 40 {}
N 1140 -250 1140 10 {}
N 780 -40 1080 -40 {}
N 1140 -120 1180 -120 {}
N 1520 -280 1520 -310 {}
N 1520 -310 1520 -440 {}
N 1520 40 1520 70 {}
N 1520 70 1520 160 {}
N 1480 -280 1460 -280 {}
N 1460 -280 1460 40 {}
N 1460 40 1480 40 {}
N 1520 -250 1520 10 {}
N 1460 -120 1420 -120 {}
N 1520 -120 1560 -120 {}
N 0 -440 1520 -440 {}
N 0 -380 180 -380 {}
N 0 160 1520 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -280 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 40 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 40 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -280 0 1 {name=MPB l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -280 0 0 {name=MPA l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 40 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 410 -30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 480 -130 0 0 {name=l2 lab=x}
C {lab_pin.sym} 780 -130 0 1 {name=l3 lab=xb}
C {lab_pin.sym} 720 40 0 0 {name=l4 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -280 0 0 {name=MPO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 40 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -280 0 0 {name=MPOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1420 -120 0 0 {name=l5 lab=x}
T {MPI 1u/0.45u
input inverter on vddl,
6 uA at 1.08 V ss_cold
tt: off, inb 0 V} 192 -308 0 0 0.2 0.2 {}
T {MNI 0.5u/0.45u
pull-down of the
input inverter
tt: on, inb 0 V} 192 12 0 0 0.2 0.2 {}
T {MNB 2u/0.45u
matches MNA
tt: off, x 3.3 V} 468 100 0 1 0.2 0.2 {}
T {MPB 0.3u/1u
matches MPA
tt: on, x 3.3 V} 448 -308 0 1 0.2 0.2 {}
T {MPA 0.3u/1u
weak cross-coupled pull-up,
ratio 1:10 to MNA
tt: off, xb 0 V} 792 -308 0 0 0.2 0.2 {}
T {MNA 2u/0.45u
wins over the pull-up at
1.08 V gate drive
tt: on, xb 0 V} 792 12 0 0 0.2 0.2 {}
T {MPO 1u/0.45u
output driver, a few gate
loads
tt: on, out 3.3 V} 1152 -308 0 0 0.2 0.2 {}
T {MNO 0.5u/0.45u
output driver
tt: off} 1152 12 0 0 0.2 0.2 {}
T {MPOB 1u/0.45u
complement driver
tt: off} 1532 -308 0 0 0.2 0.2 {}
T {MNOB 0.5u/0.45u
complement driver
tt: on, outb 0 V} 1532 12 0 0 0.2 0.2 {}
T {Level shifter} -80 -570 0 0 0.5 0.5 {}
T {Notes give the operating point at tt, 3.3 V, 27 C, with in high (vddl at 1.2 V). The block is static, so only leakage of about 1 pA flows.} -80 -515 0 0 0.2 0.2 {}
