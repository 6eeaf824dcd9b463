v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1120 -130 0 1 {name=p_iref_p lab=iref_p}
C {iopin.sym} 1840 -30 0 0 {name=p_vc lab=vc}
C {iopin.sym} 1840 30 0 0 {name=p_vcp lab=vcp}
C {ipin.sym} 450 660 0 0 {name=p_chg_h lab=chg_h}
C {ipin.sym} 40 710 0 0 {name=p_trip_h lab=trip_h}
C {ipin.sym} 1600 560 0 0 {name=p_pd_hb lab=pd_hb}
C {iopin.sym} 0 -460 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 330 0 1 {name=p_vssa lab=vssa}
N 160 -380 160 -410 {}
N 160 -410 160 -460 {}
N 160 240 160 270 {}
N 160 270 160 330 {}
N 160 -350 160 210 {}
N 160 190 220 190 {}
N 220 190 220 240 {}
N 220 240 200 240 {}
N 120 -380 100 -380 {}
N 460 -380 460 -410 {}
N 460 -410 460 -460 {}
N 460 240 460 270 {}
N 460 270 460 330 {}
N 760 240 760 270 {}
N 760 270 760 330 {}
N 460 -350 460 210 {}
N 500 240 720 240 {}
N 460 190 540 190 {}
N 540 190 540 240 {}
N 420 -380 400 -380 {}
N 760 -380 760 -410 {}
N 760 -410 760 -460 {}
N 760 -350 760 210 {}
N 720 -380 700 -380 {}
N 700 -380 700 -330 {}
N 700 -330 760 -330 {}
N 1120 -380 1120 -410 {}
N 1120 -410 1120 -460 {}
N 1120 -240 1140 -240 {}
N 1340 -380 1340 -410 {}
N 1340 -410 1340 -460 {}
N 1340 -240 1320 -240 {}
N 1160 -380 1300 -380 {}
N 1120 -350 1120 -270 {}
N 1340 -350 1340 -270 {}
N 1120 -210 1120 -180 {}
N 1120 -180 1230 -180 {}
N 1230 -180 1230 -380 {}
N 1120 -180 1120 -130 {}
N 760 -240 1080 -240 {}
N 1380 -240 1420 -240 {}
N 1340 -80 1360 -80 {}
N 1560 -80 1540 -80 {}
N 1340 -210 1340 -110 {}
N 1340 -130 1560 -130 {}
N 1560 -130 1560 -110 {}
N 1300 -80 1280 -80 {}
N 1600 -80 1620 -80 {}
N 1340 100 1360 100 {}
N 1340 240 1340 270 {}
N 1340 270 1340 330 {}
N 1340 -50 1340 70 {}
N 1340 130 1340 210 {}
N 1300 100 1280 100 {}
N 1300 240 1280 240 {}
N 1560 -50 1560 -30 {}
N 1560 -30 1840 -30 {}
N 1340 30 1840 30 {}
N 180 610 180 580 {}
N 180 580 180 520 {}
N 180 810 180 840 {}
N 180 840 180 1040 {}
N 140 610 120 610 {}
N 120 610 120 810 {}
N 120 810 140 810 {}
N 180 640 180 780 {}
N 40 710 120 710 {}
N 580 610 580 580 {}
N 580 580 580 520 {}
N 880 610 880 580 {}
N 880 580 880 520 {}
N 580 810 600 810 {}
N 580 950 580 980 {}
N 580 980 580 1040 {}
N 580 640 580 780 {}
N 880 640 880 660 {}
N 880 660 580 660 {}
N 580 840 580 920 {}
N 540 610 520 610 {}
N 520 610 520 810 {}
N 520 810 540 810 {}
N 520 660 450 660 {}
N 180 750 500 750 {}
N 500 750 500 950 {}
N 500 950 540 950 {}
N 840 610 820 610 {}
N 1200 610 1200 580 {}
N 1200 580 1200 520 {}
N 1200 810 1200 840 {}
N 1200 840 1200 1040 {}
N 1160 610 1140 610 {}
N 1140 610 1140 810 {}
N 1140 810 1160 810 {}
N 1200 640 1200 780 {}
N 580 720 1140 720 {}
N 1200 720 1260 720 {}
N 0 -460 1340 -460 {}
N 0 330 1340 330 {}
N 0 520 1200 520 {}
N 0 1040 1200 1040 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -380 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 240 0 1 {name=MN5 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 100 -380 0 0 {name=l1 lab=iref_p}
C {lab_pin.sym} 160 -20 0 1 {name=l2 lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -380 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 1 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 240 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 400 -380 0 0 {name=l3 lab=iref_p}
C {lab_pin.sym} 460 -20 0 1 {name=l4 lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -380 0 0 {name=MP4 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 760 -20 0 1 {name=l5 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -380 0 1 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -240 0 0 {name=MP0C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1140 -240 0 1 {name=l6 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -380 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -240 0 1 {name=MP1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1320 -240 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 1120 -310 0 0 {name=l8 lab=m0}
C {lab_pin.sym} 1340 -310 0 1 {name=l9 lab=s0}
C {lab_pin.sym} 1420 -240 0 1 {name=l10 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -80 0 0 {name=MPSD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1360 -80 0 1 {name=l11 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -80 0 1 {name=MPSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1540 -80 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} 1340 -180 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1280 -80 0 0 {name=l14 lab=steer}
C {lab_pin.sym} 1620 -80 0 1 {name=l15 lab=steer_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 100 0 0 {name=MN4C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1360 100 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 240 0 0 {name=MN4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1340 150 0 0 {name=l17 lab=d0}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 1280 240 0 0 {name=l19 lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 610 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 810 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 610 0 0 {name=MPN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 610 0 0 {name=MPN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 810 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 600 810 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 950 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 580 880 0 1 {name=l21 lab=nand_mid}
C {lab_wire.sym} 490 750 0 0 {name=l22 lab=trip_hb}
C {lab_pin.sym} 820 610 0 0 {name=l23 lab=trip_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 610 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 810 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 1130 720 0 0 {name=l24 lab=steer_b}
C {lab_pin.sym} 1260 720 0 1 {name=l25 lab=steer}
C {lab_pin.sym} 0 520 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 0 1040 0 0 {name=l27 lab=vssa}
T {MP5 1u/4u
1:8 of Ip for the NMOS
cascode bias
tt: 0.90 uA, ncas 0.94 V} 172 -340 0 0 0.2 0.2 {}
T {MN5 1u/6u
weak diode for the
dump-leg cascode gate
tt: 0.90 uA, ncas 0.94 V} 235 190 0 0 0.2 0.2 {}
T {MP2 1u/4u
1:8 of Ip into the
NMOS diode
tt: 0.90 uA, nb 0.87 V} 472 -340 0 0 0.2 0.2 {}
T {MN2 1u/4u
NMOS reference for
the dump leg
tt: 0.90 uA, nb 0.87 V} 555 130 0 0 0.2 0.2 {}
T {MP4 1u/3u
weak diode, sets Vsd of
MP0 and MP1 near 0.17 V
at 3.0 V
tt: 0.92 uA, pcas 2.22 V} 772 -408 0 0 0.2 0.2 {}
T {MN3 1u/4u
sink for the cascode
bias diode
tt: 0.92 uA, pcas 2.22 V} 772 212 0 0 0.2 0.2 {}
T {MP0 8u/4u
master, 32 um2 for 1:1
matching, triode at low Vsd
like MP1, so they match
tt: 4.99 uA, Vsd 0.17 V,
iref_p 2.15 V, m0 3.13 V} 1108 -408 0 1 0.2 0.2 {}
T {MP0C 8u/1u
master cascode keeps Vds
of MP0 equal to MP1
tt: 4.99 uA, pcas 2.22 V} 1070 -200 0 1 0.2 0.2 {}
T {MP1 8u/4u
slave, same as MP0
tt: 5.00 uA, Vsd 0.17 V,
s0 3.13 V} 1352 -408 0 0 0.2 0.2 {}
T {MP1C 8u/1u
slave cascode, gm ro gain
for over 100 MOhm out
tt: 5.00 uA, x 1.42 V} 1395 -300 0 0 0.2 0.2 {}
T {MPSD 4u/0.45u
steer to vcp, same as
MPSC so x stays put
tt: off, steer 3.3 V} 1350 -55 0 0 0.2 0.2 {}
T {MPSC 4u/0.45u
steer to vc, a cascode at
low Vc and a switch at high Vc
tt: 5.00 uA, vc 1.01 V} 1710 -150 0 0 0.2 0.2 {}
T {MN4C 8u/1u
cascode of the dump leg
tt: 6.69 uA, vcp 1.01 V} 1415 80 0 0 0.2 0.2 {}
T {MN4 8u/4u
8:1 of MN2, In above Ip,
the buffer sinks the rest
tt: 6.69 uA, d0 0.17 V} 1352 212 0 0 0.2 0.2 {}
T {MPI1 1u/0.45u
inverter
tt: off, trip_hb 3.3 V} 192 582 0 0 0.2 0.2 {}
T {MNI1 0.5u/0.45u
inverter
tt: on, trip_h 0 V} 192 782 0 0 0.2 0.2 {}
T {MPN1 1u/0.45u
NAND pull-up
tt: off, chg_h 3.3 V} 592 582 0 0 0.2 0.2 {}
T {MPN2 1u/0.45u
NAND pull-up
tt: off, trip_hb 3.3 V} 892 582 0 0 0.2 0.2 {}
T {MNN1 1u/0.45u
NAND stack, 2x for the
series pair
tt: on, steer_b 0 V} 670 782 0 0 0.2 0.2 {}
T {MNN2 1u/0.45u
NAND stack
tt: on, nand_mid 0 V} 592 922 0 0 0.2 0.2 {}
T {MPI2 1u/0.45u
inverter
tt: on, steer 3.3 V} 1212 582 0 0 0.2 0.2 {}
T {MNI2 0.5u/0.45u
inverter
tt: off} 1212 782 0 0 0.2 0.2 {}
T {Charge pump} -80 -590 0 0 0.5 0.5 {}
T {Notes give the operating point at tt, 3.3 V, 27 C, with the pump charging vc at 1.0 V and range code 00.} -80 -545 0 0 0.2 0.2 {}
T {Steering logic} -80 400 0 0 0.4 0.4 {}
T {Power-down} 1560 420 0 0 0.4 0.4 {}
T {MD1 1u/1u
takes iref_p to vdda while
pd_hb is low, so that every
PMOS mirror is off} 1700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X text_size_6=0.001 text_size_7=0.001}
N 1620 610 1660 610 {lab=vdda}
C {lab_pin.sym} 1660 610 0 1 {name=lMD1_t sig_type=std_logic lab=vdda text_size_0=0.2}
N 1620 670 1660 670 {lab=iref_p}
C {lab_pin.sym} 1660 670 0 1 {name=lMD1_b sig_type=std_logic lab=iref_p text_size_0=0.2}
N 1620 640 1660 640 {lab=vdda}
C {lab_pin.sym} 1660 640 0 1 {name=lMD1_k sig_type=std_logic lab=vdda text_size_0=0.2}
C {lab_pin.sym} 1580 640 0 0 {name=lMD1_g sig_type=std_logic lab=pd_hb text_size_0=0.2}
