* convert_faults: an electrode tied to vdda and one shorted to ground, three scans on spurt_channel
.include $ROOT/spice/spurt_channel.spice
.include $ROOT/bench/convert_channel.inc

* range code 00, C_ER 200, every channel enabled
* C_ER lies above every healthy count here (7.5 pF is 168 counts at ss_cold), so only the short overruns.
.param rng=0 c_er=200 chan_en=15 host_pd=0

* electrodes behind 1 kOhm of trace
rt0 ch0 e0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce0 e0 0 5p
ce1 e1 0 7.5p
ce2 e2 0 5p
ce3 e3 0 7.5p

* electrode 3 tied to vdda from 15.3 us to 23.5 us, through an ammeter
* It closes while channel 0 converts in the second scan, so that conversion also sees the tie's edge,
* and opens while channel 0 overruns in the third.
vtie_gate tie_g 0 pwl(0 {vdd} 15.3u {vdd} 15.301u 0 23.5u 0 23.501u {vdd})
rtie_gate tie_g tie_gr 1k
vtie vdda tie_src 0
xtie e3 tie_gr tie_src vdda sg13_hv_pmos w=40u l=0.45u ng=4 m=1

* electrode 0 shorted to ground through 1 kOhm from 18 us, while it sits at ground between conversions
vshort_gate short_g 0 pwl(0 0 18u 0 18.001u {vdd})
rshort_gate short_g short_gr 1k
rshort e0 short_d 1k
xshort short_d short_gr 0 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1

* controller that flags the end of the bench after the twelfth Cend
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spurt_ctrl_faults.vvp"]

* tie current after the controller's own records
.control
setplot tran1
wrdata convert_tie.txt i(vtie)
.endc

.end
