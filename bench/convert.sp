* convert: four electrodes through spurt_channel and spurt_ctrl
.include $ROOT/spice/spurt_channel.spice
* estimated bias-line loads of the channel, read only where the channel is not drawn as one block
.include $ROOT/spice/spurt_channel_wires.spice
.include $ROOT/bench/convert_channel.inc

* range code 00, C_ER 4000, every channel enabled
.param rng=0 c_er=4000 chan_en=15 host_pd=0

* electrodes behind 1 kOhm of trace
rt0 ch0 e0 1k
rt1 ch1 e1 1k
rt2 ch2 e2 1k
rt3 ch3 e3 1k
ce0 e0 0 10p
ce1 e1 0 22p
ce2 e2 0 5p
ce3 e3 0 5p

* controller that flags the end of the bench after the fourth Cend
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spurt_ctrl.vvp"]

.end
