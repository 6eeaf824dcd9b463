* convert_wake: the first conversion after a power-down against the next one, on spurt_channel
.include $ROOT/spice/spurt_channel.spice
.include $ROOT/bench/convert_channel.inc

* host power-down for the first microsecond, range code 00, C_ER 4000, channel 0 alone
* The controller wakes with its own N_WAKE, then converts channel 0 twice, N_GAP apart.
.param rng=0 c_er=4000 chan_en=1 host_pd=1

* electrodes behind 1 kOhm of trace
rt0 ch0 e0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce0 e0 0 10p
ce1 e1 0 5p
ce2 e2 0 5p
ce3 e3 0 5p

* controller with its product wake, flagging the end of the bench after the second Cend
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spurt_ctrl_wake.vvp"]

.end
