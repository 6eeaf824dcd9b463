# SPURT

SPURT is a capacitance-to-time converter channel for the touch controller of a mobile SoC, designed at transistor level on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). It reads a touch electrode of 5 to 140 pF as a 12-bit count at 20 counts per pF from a 50 MHz count clock.

A cascoded PMOS pump charges the selected electrode from ground with Ip = VREF / R_T = 5 uA until a comparator sees vc reach VTH = 2.0 V, and the controller counts the clock meanwhile:

    count = Cs * VTH * R_T * fclk / VREF   (plus a fixed latency of a few counts)

While a channel is not charging, the pump current is steered into the dump node vcp, which a rail-to-rail class-AB buffer holds at vc. The buffer has NMOS and PMOS input pairs under constant-gm control, so it follows vc from 0.05 V to 2.0 V and the pump output never changes voltage when it switches. A single-pair buffer cannot follow the ramp near ground, which is why the usual charge-pump sensor bends at the low end.

## Block diagram

```
 ch0..ch3 --> spurt_mux --vc--> spurt_core: spurt_pump --Ip--> vc or vcp
              4 TGs, resets,               spurt_buffer   vc --> vcp follower, class AB
              DSW, 9 level                 spurt_comp     vc against vth, trip latch --> csen
              shifters                     ^ iref_p, ibias            ^ pd_h, pd_hb
 vref, d1, d0, pd ------------> spurt_iref (op-amp forces VREF on R_T in rppd, bias core)
 clk --> spurt_ctrl (SystemVerilog, 1.2 V) --> sel[3:0] dsw chg d1 d0 pd ; reads csen, rng, c_er
```

| Cell | Form | Contents |
|---|---|---|
| spurt_ls | xschem, Magic | 1.2-to-3.3 V level shifter with true and complement outputs |
| spurt_mux | xschem, Magic | four transmission gates, four reset switches, the DSW switch, a stack that holds vc at ground while no channel is selected, and nine level shifters (the ninth takes pd) |
| spurt_iref | xschem, Magic | beta-multiplier bias core with start-up, PMOS-input op-amp, NMOS pass device, R_T of 200 to 500 kOhm in rppd units of 49.15 um, and power-down switches that hold vn and the op-amp output at vssa and vp at vdda, open the source of the start-up kicker M9 and empty C1 |
| spurt_pump | xschem | cascoded 1:1 PMOS mirror, steering pair to vc and vcp, cascoded NMOS dump leg, iref_p pulled to vdda in power-down |
| spurt_buffer | xschem | complementary input pairs with constant-gm current switch and keep-alive, folded cascode, Monticelli class-AB output, its output gates and class-AB bias pulled to the rails in power-down |
| spurt_comp | xschem | NMOS-input preamplifier with keep-alive sinks on its outputs, second stage, set-dominant trip latch, csen driver on vddl that holds csen low while vdda is absent, and power-down pulls that keep csen low and the latch clear |
| spurt_core | SPICE, Magic | pump, buffer and comparator, drawn by `layout/spurt_core.tcl` |
| spurt_channel | SPICE, Magic | mux, reference and core, drawn by `layout/spurt_channel.tcl` |
| spurt_ctrl | SystemVerilog | conversion sequence, synchroniser, 12-bit saturating counter |

## Ports of spurt_channel

| Port | Direction | Level | Description |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.08 to 1.32 V | level-shifter inputs and the csen output |
| ch0..ch3 | inout | 0 to 2.0 V | electrode pads |
| vref | input | 1.0 V | reference for Ip |
| vth | input | 2.0 V | comparator threshold |
| sel0..sel3, dsw, chg, d1, d0 | input | 1.2 V | one-hot select, discharge, charge enable, range code |
| pd | input | 1.2 V | power-down of the reference, the buffer, the comparator and the pump bias; DSW must be high with it |
| csen | output | 1.2 V | high once vc has reached vth, low while vdda is absent or pd is high |

Hold the controller's rst_n low until vdda is within its range: while vdda passes about 1.6 V with pd low, csen can pulse high for about 250 ns because the comparator has no bias yet. rst_n may then be released at once. At ss_cold Iref is within 0.1 % of its final value 2.56 us after a 1 us supply ramp ends (the startup bench), and the first Cstart comes N_WAKE = 250 cycles (5 us) after reset. An electrode pin can sink up to 1.6 mA through its reset switch when the electrode is tied to a supply, so the metal that joins it must carry that current too (0.8 um of Metal3 at the kit's 2 mA/um).

## Controller

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | 50 MHz count clock, asynchronous reset |
| csen | input | comparator output, through a two-stage synchroniser |
| rng[1:0] | input | range code, applied at the start of a scan |
| c_er[11:0] | input | overrun limit |
| chan_en[3:0] | input | enabled channels |
| restart | input | clears the channels skipped after an overrun |
| sleep_mode | input | low: continuous scanning; high: scan with sleep, one scan for each scan request |
| scan_request | input | a rising edge asks for one scan in scan with sleep |
| power_down | input | host power-down: while high, pd is high and no conversion runs |
| sel[3:0], dsw, chg, d1, d0 | output | channel controls (DSW changes on the falling edge) |
| pd | output | high powers the analog channel down, through a level shifter in the mux (changes on the falling edge) |
| cstart, cadr[1:0], cnt_en, latch_valid, cend, cerr | output | conversion status |
| count[11:0], swad[1:0] | output | result and its channel, valid with latch_valid |

Reset counts as a wake: every sel stays low and DSW high for the largest of N_GAP, N_RANGE and N_WAKE, so no count is reported within N_WAKE = 250 cycles (5 us) of reset. N_WAKE is set from the wake bench on the drawn channel at ss_cold, where the first conversion of 10 pF after a wake reads the same count as the next one (228), and Iref alone is back within 0.1 % 2.7 to 3.0 us after pd falls. Each conversion starts with Cstart, waits N_SENSE = 4 cycles for the synchronised csen to show the selected electrode (at least 3, behind the two-stage synchroniser), then raises chg and CNT_EN together. A channel whose csen is already high then raises cerr for that conversion and is tried again at the next scan. A channel whose count passes c_er or reaches 4095 raises cerr and is skipped until a restart or a new range code. A new range code is taken between scans, clears the skipped channels, starts the next scan from the first enabled channel and is followed by N_RANGE = 160 cycles before the next Cstart, three times the 51 cycles that Iref needs at ss_cold to settle within 0.1 % (the iref_step row).

While pd is high, DSW is high and every sel, chg and CNT_EN low: pd moves only on a falling edge, and when it cuts a conversion it rises with DSW, half a cycle after sel and chg fall. Whenever pd falls, the controller waits N_WAKE cycles before the next Cstart; a range code taken under power-down or during the wake runs its N_RANGE wait alongside, and the first Cstart comes after the later of the two. With sleep_mode low, pd is low and the channels are scanned continuously. With sleep_mode high, pd stays high until a rising edge of scan_request; then pd falls, the controller waits N_WAKE, converts each enabled channel once from the first, and raises pd with the last Cend (a request with no channel left to convert is dropped). Requests that come before the first Cstart of a scan (during the wake, say) are served by that scan; one that comes later gets a second scan straight after, without sleeping. While power_down is high, pd is high from the falling edge after the first rising edge that sees it; a conversion in progress is abandoned at that rising edge with sel, chg, CNT_EN and cerr low and no LatchValid or Cend. When power_down falls, the controller wakes and starts a whole new scan from the first enabled channel in continuous scanning, and in scan with sleep if a scan was owed (requested, or cut by the power-down); otherwise it stays asleep. In reset pd equals power_down or sleep_mode, so a reset neither powers down a continuously scanning channel nor wakes one under power-down. Each wait counter is as wide as its parameter needs, and elaboration fails on a wait that the sequence cannot run.

The conversion decks build the controller with N_WAKE = 160 (a `-P` override in the Makefile), because they start from a settled operating point with vdda up and the reference running, except the wake bench, which uses the controller's own N_WAKE. Each deck sets the range code, C_ER, the enabled channels and a host power-down for its first microsecond through parameters (rng, c_er, chan_en and host_pd) that `bench/convert_channel.inc` turns into the controller's inputs. sleep_mode, scan_request and restart are tied low, and pd drives the channel's pd pin through an interface cell.

## Layout

The channel is drawn in Magic on the kit's PCells, 382.4 um by 86.0 um (32,886 um2, 0.0329 mm2 with rails, shields and ports). `make layout` runs one script for each block (`layout/spurt_*.tcl`), all written with the shared drawing vocabulary of `layout/draw.tcl` (place a device by its gate centre, ask for its strips, strap, via, tie, ring, port), and `layout/add_extblock.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. Every block is 86 um high, with a vssa rail along the bottom and a vdda rail along the top on Metal2, and uses Metal1 to Metal3 only, except the reference's MIM capacitors.

![Layout of spurt_channel](doc/spurt_channel_layout.png)

From west to east the channel holds the reference, a 6 um gap, the mux, a 5 um gap and the core. The electrode pins lie on the south edge and the logic pins, vref, vth and csen on the north edge. The bias lines iref_p, ibias_buf and ibias_comp leave the reference on Metal4, cross the first gap on Metal5 and run over the mux and the core on Metal4 tracks with a vssa shield 0.8 um above and below. vc runs the same way from the mux to the core's vc trunk, and chg_h reaches the core on its own Metal4 track, separated from vc by vc's shield. pd_h and pd_hb leave the mux's west edge, reach the reference across the bias gap on Metal2, and run on Metal4 between vc's upper shield and chg_h to the core's pd trunks. The shields are tied to vssa through a Metal5 strap in the second gap, which also carries vth and csen up to the north edge on Metal3.

| Block | Size, um | Drawing |
|---|---|---|
| spurt_iref | 80.0 x 86.0 | 25 vertical rppd units in one row (dummy, R0 as three units of 46.67 um, R_T as twenty units of 49.15 um in chain order, dummy); the bias core's 4u/4u NMOS as B B A B B; the op-amp pair as A B B A halves between dummies; C1 and C2 stacked beside the resistors; the power-down clamps east of the bias core's NMOS row, and the kicker's source switch and the vp pull-up in the well under M9 and M8 |
| spurt_mux | 44.4 x 86.0 | the four TG/reset slices side by side in one orientation at a 5 um pitch, each in a substrate ring and a well ring, with a reset path drawn for 1.6 mA (Metal1 and Metal2 plates on MNR, seven via2 to a Metal3 plate over the ch pin); the hold stack and DSW beside vc; eight level shifters in two rows of four on the logic side and the power-down shifter alone in a third row above vc |
| spurt_ls | 10.0 x 13.35 | one cell, one orientation, rails across its full width |
| spurt_core | 247.0 x 86.0 | comparator (mirrored) under the pump on the left, a channel of Metal2 trunks for vc, vcp, trip_h, chg_h, pd_h and pd_hb, the buffer on the right |
| spurt_pump | 39.5 x 42.4 | MP0 and MP1 as 4u/4u units in the order dummy, A, B, B, A, dummy, with their cascodes below in the same order; MN4 with its mirror references |
| spurt_buffer | 170.0 x 86.0 | both input pairs, MN1/MN2 and MP1/MP2 as ABBA arrays with dummies; a substrate-tie ring around the input pairs |
| spurt_comp | 70.5 x 39.5 | the input pair as 2u/1u fingers, dummy, A B B A A B B A, dummy; a second row under the pump with the power-down pulls and the vddl-side vdda sense of csen |

The kit's KLayout DRC finds no error in the channel, the mux, the level shifter, the reference or the core, and each matches its schematic in LVS (`signoff/spurt_channel.toml` and `signoff/spurt_core.toml`). `make rules` measures two of the kit's rules on every drawn block with `layout/rules.py`: every point of an N+ area lies within 19.9 um of a substrate tie in the reference and the channel, 15.0 um in the core and 3.1 um in the mux (LU.b allows 20 um), and the space beside wide lines meets its rule on every metal. In CI the faults check runs `make rules` on the clean copy as well as on the copy with the tie ring left out, so the measurement covers every drawn block. signoff runs no antenna rules, so `make rules` also runs the kit's KLayout antenna deck on spurt_channel on one thread (`layout/antenna.py`), and fails on any violation, on a report that is missing or unreadable, or on a run that stopped before its first rule. It finds no violation in the 31 rules of the deck (`make rules` on commit 98eea22 with this change). signoff does not check the voltage across devices or a gate that floats in the schematic as well, and no project check stands in for those two. The layout Tcl of all blocks is 1,670 lines, over the 1,500 that the shared drawing vocabulary aimed at: the power-down pulls, the ninth level shifter and the mux's reset plates added about 200. The channel script takes every block pin it joins from the position that the block script recorded when it drew the port.

Note that signoff's extraction gives the body of every rppd resistor a node of its own, with its capacitance to vssa (about 5 fF for a 49.15 um unit) and to its neighbours, tied to ground through 1 POhm (Rfloat in `build/signoff/spurt_channel/netlists/spurt_channel.spice`), instead of spreading that capacitance over the resistor's ends. The 25 bodies of the reference and the Miller-zero resistors RZ1 and RZ2 of the buffer (about 18 fF each) are extracted this way. At the reference's force node 100 fF would put a pole near 16 MHz with 100 kOhm of R_T, far above its loop's crossover of 0.50 MHz at tt (iref_ac in the CI run of d498d34), so no figure here rests on that capacitance, but it is not simulated. The pictures are made by `make picture` from the GDS.

| Port of spurt_core | Layer, edge |
|---|---|
| vc, vcp, chg_h, pd_h, pd_hb | Metal2 trunks in the channel |
| vth, csen, ibias_comp | Metal3, left edge |
| vddl | Metal2, left edge |
| iref_p | Metal3, left edge |
| ibias_buf | Metal3, right edge |
| vdda, vssa | Metal2 rails along the top and bottom |

![Layout of spurt_core](doc/spurt_core_layout.png)

## Results

Every block of the channel is drawn. The rows of `signoff/spurt.toml` simulate the extracted level shifter, mux, reference and core, joined by the hand-written channel netlist with its three estimated bias-line loads (`spice/spurt_channel_wires.spice`). Only the controller's interface cells (sg13g2_buf_1 and sg13g2_buf_2) and the comparator benches' stand-alone spurt_comp stay schematics, which is why signoff tags those rows "schematic". The rows of `signoff/spurt_core.toml` hold the extracted core alone. The rows of `signoff/spurt_channel.toml` hold the whole channel drawn and extracted as one block.

The figures come from `.ci/run` on a clean clone of commit 2b2ffe5 beside the shared folder, with an empty HOME, PATH holding only the system folders, and this machine's 8 cores. After that run the unpowered-csen bench was changed to drive pd through the mux's level shifter and was rerun at the three corners with `signoff sim`, and two logic cases were made to share one check, after which the logic bench and the flow bench were rerun; no whole CI run covers those two changes. The last column gives the figures of the CI run of commit d498d34, before the power-down. Ranges give the least and greatest of the mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | CI of d498d34 (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| conversion_tt, channels (counts at 10, 22, 5, 5 pF) | 4 | 4 (209, 449, 109, 109) | | | 4 (208, 449, 109, 109) |
| conversion, channels | 4 | 4 | 4 (227, 490, 118, 119) | 4 (190, 409, 99, 99) | 4, 4, 4 |
| gain, counts/pF, 5 mismatch samples | 14 to 26 | 19.92 to 20.17 | 21.75 to 21.92 | 18.17 to 18.25 | 19.83 to 20.17, 21.67 to 22.00, 18.08 to 18.33 |
| gain of the whole channel drawn, counts/pF (`spurt_channel.toml`) | 14 to 26 | 20.08 (209, 450) | 21.83 (228, 490) | 18.25 (190, 409) | 20.00, 21.83, 18.25 |
| supply_current, uA | 130 max | 83.9 | | | 83.9 |
| pump_flatness at 3.0 V, %, core alone (`spurt_core.toml`) | 1.0 max | 0.189 | 0.174 | 0.205 | 0.189, 0.174, 0.205 |
| pump_flatness at 3.0 V, %, fed by the reference | 1.0 max | 0.190 | 0.178 | 0.203 | 0.190, 0.178, 0.203 |
| buffer_tracking at 3.0 V, mV, mean + 3 sigma of 30 | 10 max | 3.27 | 3.26 | 3.34 | 3.44, 3.41, 3.53 |
| buffer_tracking_stretch, mV (printed, gates nothing) | 3 max | 3.27, missed | 3.26, missed | 3.34, missed | missed at every corner |
| buffer_tracking_nominal at 3.0 V, mV, no mismatch (project row) | 10 max | 0.029 | 0.019 | 0.302 | 0.029, 0.019, 0.302 |
| buffer_pm, degrees, worst of vc = 0.05, 0.5, 1.0, 1.5 and 2.0 V with the pump parked (lower between 1.0 and 1.5 V, which these levels do not sample) | 55 min | 73.5 | 76.0 | 66.5 | 73.5, 76.0, 66.6 |
| iref_pm, degrees | 55 min | 79.2 | 80.1 | 78.0 | 79.2, 80.1, 78.0 |
| startup, uA (tramp 1 us and 100 us) | 3.5 to 6.5 | 4.97 | 4.55 | 5.45 | 4.97, 4.55, 5.45 |
| iref_step, cycles to 0.1 % (project row) | 80 max | | 51.1 | | 51.0 at ss_cold |
| comparator_delay at 1 V/us, ns (project row, schematic comparator) | 30 max | 7.88 | 8.55 | 7.39 | 7.64, 8.18, 7.19 |
| comparator_delay_spread, ns (project row; 0.02 to 1.5 V/us, before 0.025) | 40 max | 12.2 | 12.7 | 11.5 | 10.9, 11.3, 10.3 |
| comparator_edges, csen edges in one trip (project row) | 1 | 1 | 1 | 1 | 1, 1, 1 |
| comparator_noise, uV rms (project row, schematic comparator) | 300 max | 259 | 247 | 274 | 258, 246, 273 |
| logic_bench, failures (defaults and N_RANGE = 300) | 0 | 0 | | | 0 |
| logic_reset, unknown outputs | 0 | 0 | | | 0 |

The new csen stage (a NOR on vddl gated by the vdda sense) slows the comparator by 0.2 to 0.4 ns, and the spread now starts at 0.02 V/us, where the delay is longest, so it grew by 1.2 to 1.4 ns. The tracking's mean plus three sigma fell by 0.2 mV, which is the sampling noise of 30 samples after the new devices in the core reordered the mismatch draws. The gain samples moved by one step of 1/12 count/pF for the same reason. No other row moved by more than its noise.

The rows of the modes are project rows, held at every corner unless the table says otherwise.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| range_ratio, largest distance of Ip(00)/Ip(code) from 1.5, 2.0, 2.5, %, 30 mismatch samples | 1.0 max | 0.030 to 0.332 | 0.016 to 0.314 | 0.026 to 0.359 |
| power_down_current, whole channel, uA (transient, late in a 30 us sleep) | 1 max at tt, 5 max at ff_hot | 0.00053 | | 0.0026 |
| iref_power_down, reference, nA | 100 max | 0.011 | 0.0096 | 0.082 |
| iref_bias_off, largest bias-line current in sleep, nA | 10 max | 0.0002 | 0.00001 | 0.035 |
| mux_power_down, nA | 100 max | 0.012 | 0.0032 | 1.17 |
| core_power_down, core with its bias at zero, nA | 500 max | 0.89 | 0.73 | 1.73 |
| core_wake_current, pump current after a power-down against before, % | -0.5 to 0.5 | -0.10 | -0.05 | -0.16 |
| core_csen_power_down, highest csen in power-down, mV | 10 max | 1e-7 | 2e-9 | 8e-6 |
| iref_wake, pd falling to Iref within 0.1 %, us | 20 max | 2.66 | 2.96 | 2.38 |
| wake_conversion, first count after N_WAKE = 250 cycles against the next, counts (`spurt_channel.toml`) | 1 max | | 0 (228, 228) | |
| comparator_unpowered, highest csen while vdda is below 1 V, % of vddl (schematic comparator; `signoff sim` at 1799231, pd through the mux's level shifter) | 10 max | 0.0013 | 0.0025 | 0.019 |
| electrode_tied_high, electrode_shorted, cases (`spurt_channel.toml`) | 1 each | 1, 1 | | |
| electrode_fault_shift, counts (`spurt_channel.toml`) | 1 max | 0 | | |
| electrode_reset_current, mA (`spurt_channel.toml`) | 1.6 max | 1.28 | | |

The model rows come from the model bench, which at each corner simulates its tables on the extracted reference, mux and core, builds the model of `spurt/model.py` from them and runs one transistor conversion of a 22 pF electrode on channel 0 for the agreement row. Its pump noise is taken from a second drawn core with its trip latch held clear. The count noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It also takes the pump current at every range code and the channel's supply current while it converts 40 pF and in power-down. The flow rows come from the flow bench, which runs the stock OpenROAD flow on spurt_ctrl at 50 MHz (`flow/run.sh`) and times the routed controller at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5 % derate and the flow's extracted parasitics.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| inl, % of full scale (line through 5 and 140 pF) | 0.3 max | model | 0.0080 | 0.0077 | 0.0081 |
| inl_stretch (printed, gates nothing) | 0.1 max | model | 0.0080, met | 0.0077, met | 0.0081, met |
| count_noise at 40 pF, counts rms (estimated from .noise) | 0.5 max | model | 0.114 | 0.121 | 0.108 |
| model_agreement at 22 pF, % (model and transistor counts) | 1.0 max | model, extracted | 0 (449, 449) | 0 (490, 490) | 0 (409, 409) |
| scan of four channels at 140 pF, us (no row) | | model | 225.8 | 246.2 | 205.5 |
| gain at codes 00, 01, 10, 11, counts/pF (no row) | | model | 20.0, 30.0, 40.0, 50.1 | 21.8, 32.8, 43.7, 54.7 | 18.2, 27.3, 36.4, 45.5 |
| full scale at codes 00, 01, 10, 11, pF (no row) | | model | 204, 136, 102, 81.5 | 187, 125, 93.3, 74.6 | 224, 150, 112, 89.6 |
| INL at codes 00, 01, 10, 11, % of full scale (5 pF to 140 pF or full scale) | | model | 0.0080, 0.0055, 0.0046, 0.0041 | 0.0077, 0.0055, 0.0046, 0.0041 | 0.0081, 0.0055, 0.0044, 0.0040 |
| mean supply current, four 40 pF electrodes scanned at 120 Hz with sleep, uA (no row) | | model | 0.71 (83.6 awake for 70.6 us, 0.00043 asleep) | 0.62 (67.4, 76.5 us, 0.00043) | 0.84 (107.5, 64.8 us, 0.0025) |
| comparator input noise, uV rms (no row) | | extracted | 187 | 175 | 200 |
| flow_violations, routing, DRC and antenna | 0 | flow | 0 | | |
| flow_setup, ns (slow, fast) | 0 min | flow | 2.752 (2.752, 3.406) | | |
| flow_hold, ns (slow, fast) | 0 min | flow | 0.171 (0.490, 0.171) | | |

The faults check catches all eight planted faults of `signoff/spurt.toml` and `signoff/spurt_channel.toml`, each a patch to a copy that changes the schematic and the layout script alike, or the RTL:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| buffer_single_pair (PMOS input pair strapped off) | buffer_tracking_nominal | 296.9 to 522.9 mV |
| pump_bias_short (cascode bias shorted to the pump output) | pump_flatness | 55.2 to 93.5 % |
| comparator_swapped_preamp (pair and loads with sizes exchanged) | comparator_noise | 1568 to 1846 uV |
| tg_pmos_phase (MPT0 driven by sel0_h) | conversion_tt | 1 channel |
| iref_opamp_swapped (op-amp inputs swapped) | startup | 2e-5 to 8e-5 uA |
| layout_tie_ring (tie ring beside the buffer pairs left out) | own LU.b measurement | "LU.b violated" |
| dsw_rising_edge (DSW on the rising edge) | logic_bench | 311 failures |
| no_overrun_check (the controller no longer compares the count with C_ER) | electrode_shorted (`spurt_channel.toml`) | 0 cases: the shorted channel counts on past 200 |

Both faults of `signoff/spurt_core.toml` are caught as well (pump_flatness, and LU.b). All three configurations end SIGNOFF PASS. `signoff/pending` holds two project items: the transistor power-up run of design review V1, which is not built, and the power-down pulls of the core's schematics, which are placed with a net label on every pin instead of wired into the drawings. Every operating point converged without ngspice's transient fallback.

| Phase of `.ci/run` | Wall time |
|---|---|
| tools, install, build, tests | 36 s |
| `signoff run signoff/spurt.toml` (spec 42.0 min, faults 10.9 min) | 52 min 49 s |
| `signoff run signoff/spurt_channel.toml`, side by side (spec 19.8 min, faults 17.2 min) | 36 min 58 s |
| `signoff run signoff/spurt_core.toml`, side by side | 2 min 29 s |
| whole run | 53 min 25 s (337.2 CPU-minutes) |

The run misses both of its budgets, 45 minutes on 8 cores and 200 CPU-minutes. The 19 runs of the four-channel convert (three corners and five mismatch samples at each, which the locked gain row sets) took 8 to 12 minutes each beside the other runs, about 190 CPU-minutes, and the channel's electrode-fault bench took 20 minutes and its overrun fault 17. The CI run of d498d34 took 38 minutes and 219 CPU-minutes. On a machine with 2 cores the whole run would take near 170 minutes, past CI's 120. The fix still to be made is a cheaper conversion deck, for example by solver tolerance checked against the counts at every corner, since the gain row fixes the number of runs. The range-code conversions (`make codes`) were taken out of CI for the same reason.

Outside CI, `make codes` converts 5 and 10 pF at codes 01, 10 and 11 on the drawn channel at tt, and `make drift` takes the gain of the drawn channel against temperature and supply at tt; their results are in the datasheet.

## Getting started

You need the machine's ngspice with d_cosim and Icarus, xschem, Icarus Verilog, Magic, a Python with the klayout module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the project needs for its sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

Build the netlists, the controller and the layouts, then run one conversion of the four electrodes at the typical corner:

    make convert

Install the Python requirements into a virtual environment (`.venv`, made with the first python3 on PATH, so a Debian python3 that refuses pip outside one serves as well) and run the test suite:

    make test

Every make target puts `.venv/bin` first on PATH, so the post scripts and the model that signoff starts run in it. Run `signoff` by hand with `PATH=$PWD/.venv/bin:$PATH` for the same reason.

CI runs `.ci/run`, which installs python3-venv from Debian's packages where the interpreter lacks it, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

Other targets run outside CI:

| Target | What it does |
|---|---|
| `make flow` | takes spurt_ctrl through the stock OpenROAD flow in `$FLOW_HOME` (`flow/run.sh`) |
| `make datasheet` | runs the model and buffer_ac benches at the three corners and draws the datasheet's curves (needs matplotlib) |
| `make drawings` | exports the pump and buffer schematics as PNG (needs rsvg-convert from Debian's librsvg2-bin) |
| `make picture` | draws the layouts of the core and the channel as PNG |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges |

## Documents

- `doc/datasheet.rst` is the user guide: operation, ports, conditions, every row at every corner, and the main curves.
- `doc/design_review.rst` lists the cases found in the plan and what covers each.
- `doc/failures.rst` lists the design failures met so far, with cause and fix.
- `doc/crossings.rst` gives the block benches at the crossings of the supply, temperature and process ranges (`make crossings`, outside CI).
