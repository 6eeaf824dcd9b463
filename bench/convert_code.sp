* convert_code: two small electrodes at one range code through spurt_channel and spurt_ctrl
.include $ROOT/spice/spurt_channel.spice
.include $ROOT/bench/convert_channel.inc

* range code from the row (01, 10 or 11), C_ER 4000, channels 0 and 1 enabled
* At code 11, 10 pF takes 500 counts, so both conversions end within 20 us.
.param rng=3 c_er=4000 chan_en=3 host_pd=0

* electrodes behind 1 kOhm of trace
rt0 ch0 e0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce0 e0 0 5p
ce1 e1 0 10p
ce2 e2 0 5p
ce3 e3 0 5p

* controller that flags the end of the bench after the second Cend
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spurt_ctrl_pair.vvp"]

.end
