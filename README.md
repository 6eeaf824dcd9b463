# SPURT

SPURT is a capacitance-to-time converter channel for the touch controller of a mobile SoC, designed at transistor level on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -20 to 85 C). It reads a touch electrode of 5 to 140 pF as a 12-bit count at 20 counts per pF from a 50 MHz count clock.

A cascoded PMOS pump charges the selected electrode from ground with Ip = VREF / R_T = 5 uA until a comparator sees vc reach VTH = 2.0 V, and the controller counts the clock meanwhile:

    count = Cs * VTH * R_T * fclk / VREF   (plus a fixed latency of a few counts)

While a channel is not charging, the pump current is steered into the dump node vcp, which a rail-to-rail class-AB buffer holds at vc. The buffer has NMOS and PMOS input pairs under constant-gm control, so it follows vc from 0.05 V to 2.0 V and the pump output never changes voltage when it switches. A single-pair buffer cannot follow the ramp near ground, which is why the usual charge-pump sensor bends at the low end.

## Block diagram

```
 ch0..ch3 --> spurt_mux --vc--> spurt_core: spurt_pump --Ip--> vc or vcp
              4 TGs, resets,               spurt_buffer   vc --> vcp follower, class AB
              DSW, 8 level                 spurt_comp     vc against vth, trip latch --> csen
              shifters                     ^ iref_p, ibias
 vref, d1, d0 ----------------> spurt_iref (op-amp forces VREF on R_T in rppd, bias core)
 clk --> spurt_ctrl (SystemVerilog, 1.2 V) --> sel[3:0] dsw chg d1 d0 ; reads csen, rng, c_er
```

| Cell | Form | Contents |
|---|---|---|
| spurt_ls | xschem, Magic | 1.2-to-3.3 V level shifter with true and complement outputs |
| spurt_mux | xschem, Magic | four transmission gates, four reset switches, the DSW switch, a stack that holds vc at ground while no channel is selected, and eight level shifters |
| spurt_iref | xschem, Magic | beta-multiplier bias core with start-up, PMOS-input op-amp, NMOS pass device, R_T of 200 to 500 kOhm in rppd units of 49.15 um |
| spurt_pump | xschem | cascoded 1:1 PMOS mirror, steering pair to vc and vcp, cascoded NMOS dump leg |
| spurt_buffer | xschem | complementary input pairs with constant-gm current switch and keep-alive, folded cascode, Monticelli class-AB output |
| spurt_comp | xschem | NMOS-input preamplifier with keep-alive sinks on its outputs, second stage, set-dominant trip latch, csen driver on vddl |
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
| csen | output | 1.2 V | high once vc has reached vth |

## Controller

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | 50 MHz count clock, asynchronous reset |
| csen | input | comparator output, through a two-stage synchroniser |
| rng[1:0] | input | range code, applied at the start of a scan |
| c_er[11:0] | input | overrun limit |
| chan_en[3:0] | input | enabled channels |
| restart | input | clears the channels skipped after an overrun |
| sel[3:0], dsw, chg, d1, d0 | output | channel controls (DSW changes on the falling edge) |
| cstart, cadr[1:0], cnt_en, latch_valid, cend, cerr | output | conversion status |
| count[11:0], swad[1:0] | output | result and its channel, valid with latch_valid |

After reset every sel stays low and DSW high for the larger of N_GAP and N_RANGE, both 160 cycles. Each conversion starts with Cstart, waits N_SENSE = 4 cycles for the synchronised csen to show the selected electrode, then raises chg and CNT_EN together. A channel whose csen is already high, or whose count passes c_er or reaches 4095, raises cerr and is skipped until a restart or a new range code. A new range code is followed by N_RANGE cycles before the next Cstart, which is three times the 51 cycles that Iref needs at ss_cold to settle within 0.1 % (the iref_step row). Each wait counter is as wide as its parameter needs, and elaboration fails on a wait that the sequence cannot run.

## Layout

The channel is drawn in Magic on the kit's PCells, 382.4 um by 86.0 um (32,886 um2, 0.0329 mm2 with rails, shields and ports). `make layout` runs one script for each block (`layout/spurt_*.tcl`), all written with the shared drawing vocabulary of `layout/draw.tcl` (place a device by its gate centre, ask for its strips, strap, via, tie, ring, port), and `layout/add_extblock.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. Every block is 86 um high, with a vssa rail along the bottom and a vdda rail along the top on Metal2, and uses Metal1 to Metal3 only, except the reference's MIM capacitors.

![Layout of spurt_channel](doc/spurt_channel_layout.png)

From west to east the channel holds the reference, a 6 um gap, the mux, a 5 um gap and the core. The electrode pins lie on the south edge and the logic pins, vref, vth and csen on the north edge. The bias lines iref_p, ibias_buf and ibias_comp leave the reference on Metal4, cross the first gap on Metal5 and run over the mux and the core on Metal4 tracks with a vssa shield 0.8 um above and below. vc runs the same way from the mux to the core's vc trunk, and chg_h reaches the core on its own Metal4 track, separated from vc by vc's shield. The shields are tied to vssa through a Metal5 strap in the second gap, which also carries vth and csen up to the north edge on Metal3.

| Block | Size, um | Drawing |
|---|---|---|
| spurt_iref | 80.0 x 86.0 | 25 vertical rppd units in one row (dummy, R0 as three units of 46.67 um, R_T as twenty units of 49.15 um in chain order, dummy); the bias core's 4u/4u NMOS as B B A B B; the op-amp pair as A B B A halves between dummies; C1 and C2 stacked beside the resistors |
| spurt_mux | 44.4 x 86.0 | the four TG/reset slices side by side in one orientation at a 5 um pitch, each in a substrate ring and a well ring; the hold stack and DSW beside vc; the eight level shifters in two rows of four on the logic side |
| spurt_ls | 10.0 x 13.35 | one cell, one orientation, rails across its full width |
| spurt_core | 247.0 x 86.0 | comparator (mirrored) under the pump on the left, a channel of Metal2 trunks for vc, vcp, trip_h and chg_h, the buffer on the right |
| spurt_pump | 39.5 x 42.4 | MP0 and MP1 as 4u/4u units in the order dummy, A, B, B, A, dummy, with their cascodes below in the same order; MN4 with its mirror references |
| spurt_buffer | 170.0 x 86.0 | both input pairs, MN1/MN2 and MP1/MP2 as ABBA arrays with dummies; a substrate-tie ring around the input pairs |
| spurt_comp | 70.5 x 25.0 | the input pair as 2u/1u fingers, dummy, A B B A A B B A, dummy |

The kit's KLayout DRC finds no error in the channel, the mux, the level shifter, the reference or the core, and each matches its schematic in LVS (`signoff/spurt_channel.toml` and `signoff/spurt_core.toml`). `make rules` measures two of the kit's rules on every drawn block with `layout/rules.py`: every point of an N+ area lies within 19.9 um of a substrate tie in the reference and the channel, 15.0 um in the core and 3.1 um in the mux (LU.b allows 20 um), and the space beside wide lines meets its rule on every metal. The layout Tcl of all blocks is 1,446 lines. The pictures are made by `make picture` from the GDS.

| Port of spurt_core | Layer, edge |
|---|---|
| vc, vcp, chg_h | Metal2 trunks in the channel |
| vth, csen, ibias_comp | Metal3, left edge |
| vddl | Metal2, left edge |
| iref_p | Metal3, left edge |
| ibias_buf | Metal3, right edge |
| vdda, vssa | Metal2 rails along the top and bottom |

![Layout of spurt_core](doc/spurt_core_layout.png)

## Results

The core (pump, buffer and comparator) is simulated as drawn and extracted with capacitance. The reference, the mux and the controller's interface cells have no layout and stay schematics, so signoff's own table tags the rows of `signoff/spurt.toml` "schematic" while the core inside them is the extracted netlist. The rows of `signoff/spurt_core.toml` hold the extracted core alone and are tagged "layout". The gain row of `signoff/spurt_channel.toml` holds the whole channel drawn and extracted as one block. The channel is not drawn as one block yet, so that row runs on the schematic and stays open in `signoff/pending`.

The extracted, model and flow figures come from `.ci/run` on a clean clone of commit 6c78d68 with an empty HOME, on this machine's 8 cores. The schematic figures come from `signoff sim signoff/spurt.toml convert pump buffer_dc buffer_ac iref_ac startup iref_step --schematic` with the schematics of commit 3f160b4, whose core cells have lost their estimated wire loads to the drawn core, and whose comparator has no keep-alive sinks yet. That run was not repeated after the sinks were added. The reference rows (iref_pm, startup, iref_step) simulate the reference as a schematic with the extracted core as its load. Ranges give the least and greatest of the mismatch samples.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| conversion_tt, channels (counts at 10, 22, 5, 5 pF) | 4 | extracted | 4 (208, 448, 109, 109) | | |
| conversion, channels | 4 | extracted | 4 | 4 (227, 488, 119, 119) | 4 (190, 408, 99, 99) |
| | | schematic | 4 | 4 | 4 |
| gain, counts/pF, 5 mismatch samples | 14 to 26 | extracted | 19.92 to 20.25 | 21.75 to 22.00 | 18.08 to 18.33 |
| | | schematic | 19.92 to 20.17 | 21.67 to 22.00 | 18.08 to 18.33 |
| supply_current, uA | 130 max | extracted | 84.4 | | |
| | | schematic | 83.9 | | |
| pump_flatness at 3.0 V, %, core alone (`spurt_core.toml`) | 1.0 max | extracted | 0.189 | 0.174 | 0.205 |
| pump_flatness at 3.0 V, %, fed by the reference | 1.0 max | extracted | 0.190 | 0.178 | 0.203 |
| | | schematic | 0.186 | 0.175 | 0.200 |
| buffer_tracking at 3.0 V, mV, mean + 3 sigma of 30 | 10 max | extracted | 3.75 | 3.69 | 3.95 |
| | | schematic | 3.39 | 3.33 | 3.62 |
| buffer_tracking_stretch, mV (printed, gates nothing) | 3 max | extracted | 3.75, missed | 3.69, missed | 3.95, missed |
| buffer_pm, degrees | 55 min | extracted | 73.6 | 76.1 | 66.4 |
| | | schematic | 74.8 | 77.2 | 67.9 |
| iref_pm, degrees | 55 min | extracted core | 79.5 | 80.5 | 78.3 |
| startup, uA (tramp 1 us and 100 us) | 3.5 to 6.5 | extracted core | 4.99 | 4.57 | 5.48 |
| iref_step, cycles to 0.1 % (project row) | 80 max | extracted core | | 50.6 | |
| | | schematic | | 50.6 | |
| logic_bench, failures (defaults and N_RANGE = 300) | 0 | RTL | 0 | | |
| logic_reset, unknown outputs | 0 | RTL | 0 | | |

The model rows come from the model bench, which at each corner simulates its tables on the extracted core (the pump noise on the leaf pump, see `doc/failures.rst`), builds the model of `spurt/model.py` from them and runs one transistor conversion of a 22 pF electrode on channel 0 for the agreement row. The count noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The flow rows come from the flow bench, which runs the stock OpenROAD flow on spurt_ctrl at 50 MHz (`flow/run.sh`) and times the routed controller at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5 % derate and the flow's extracted parasitics.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| inl, % of full scale (line through 5 and 140 pF) | 0.3 max | model | 0.0072 | 0.0069 | 0.0073 |
| inl_stretch (printed, gates nothing) | 0.1 max | model | 0.0072, met | 0.0069, met | 0.0073, met |
| count_noise at 40 pF, counts rms (estimated from .noise) | 0.5 max | model | 0.113 | 0.120 | 0.106 |
| model_agreement at 22 pF, % (model and transistor counts) | 1.0 max | model, extracted | 0 (447, 447) | 0 (488, 488) | 0 (407, 407) |
| scan of four channels at 140 pF, us (no row) | | model | 224.8 | 245.3 | 204.6 |
| comparator input noise, uV rms (no row) | | extracted | 182 | 171 | 196 |
| flow_violations, routing, DRC and antenna | 0 | flow | 0 | | |
| flow_setup, ns (slow, fast) | 0 min | flow | 2.909 (2.909, 3.467) | | |
| flow_hold, ns (slow, fast) | 0 min | flow | 0.182 (0.507, 0.182) | | |
| gate-level logic bench, failures (no row) | | flow | 0 on the synthesised and the routed netlist | | |

The faults check catches all five planted faults of `signoff/spurt.toml`: the PMOS input pair strapped off fails buffer_tracking, the cascode bias shorted to the pump output fails pump_flatness, the comparator's pair and loads with their sizes exchanged fail count_noise with 0.519 to 0.545 count, the tie ring left out fails the own LU.b figure with 32.7 um against 15.0 um, and DSW on the rising edge fails logic_bench. Both faults of `signoff/spurt_core.toml` are caught as well. `signoff/spurt_core.toml` and `signoff/spurt.toml` end SIGNOFF PASS. `signoff/spurt_channel.toml` ends SIGNOFF OPEN, because its gain row (20.0, 21.75 and 18.17 counts/pF on the schematic) waits for the drawn channel. Every operating point in the run converged without ngspice's transient fallback. The comparator's preamplifier outputs have had keep-alive sinks since commit e56234a, which mended the one run of the previous CI that needed it (see `doc/failures.rst`). `signoff run signoff/spurt.toml --release` was last run at commit 0c384a0, before the sinks, and ended SIGNOFF PASS. It was not repeated.

One convert run on the extracted core at tt, run alone with `make convert`, took 5.0 CPU-minutes for 22 us of simulated time. One model run takes 4.5 to 6 minutes (its tables about 2 minutes, the rest the transistor conversion), and the flow bench about 2.5 minutes. The whole of `.ci/run` on 6c78d68 took 64.3 minutes of wall time and 247 CPU-minutes, which misses the aim of 30 minutes. The specification group of `signoff/spurt.toml` took 26.1 minutes, its faults check 31.7 minutes and the gain row of `signoff/spurt_channel.toml` 5.8 minutes, most of it in the buffer fault, which reruns the 90 mismatch runs of buffer_dc on the extracted core, and in the comparator fault, which reruns the model at three corners.

## Getting started

You need the machine's ngspice with d_cosim and Icarus, xschem, Icarus Verilog, Magic, a Python with the klayout module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which the project needs for its sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

Build the netlists, the controller and the core's layout, then run one conversion of the four electrodes at the typical corner:

    make convert

Install the Python requirements and run the test suite:

    make test

CI runs `.ci/run`, which builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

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
