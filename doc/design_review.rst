Design review
=============

The plan was read before design by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case against the plan's own numbers, and the plan was fixed before the circuits were drawn. A second reading of the plan added the cases S1 and S2, and a reading of the steps that draw the core and build the model added T1 to T5. A reading of the steps that draw the whole channel and add its modes added U1 to U8, and a reading of the drawn channel added V1 to V6. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 22 pF behind 3 kOhm: vc sits Ip R above the electrode while charging, more than the overshoot at the trip, so vc falls back below VTH when the pump parks and csen chatters.
     - high
     - Set-dominant trip latch in the 3.3 V domain, set by the comparator and cleared by chg_h low, drives the steering and csen.
     - convert (one csen edge a channel), comp_delay edges case
   * - R2
     - vc left charged by power-up order, a reset or the operating point makes the first count 1 or 2 with LatchValid.
     - high
     - DSW high through reset and for N_DSW cycles before every Cstart. chg rises only when the synchronised csen is low, otherwise cerr.
     - logic case with a charged electrode at Cstart; the mux holds vc at ground whenever no channel is selected, so vc cannot stay charged between conversions
   * - R3
     - vc node charge, TG and trace resistance, level-shifter delay and synchroniser latency are missing from the model, which then misses the transistor count at 22 pF by 0.7 to 2.9 %.
     - high
     - The model also reads the vc charge, the TG resistance at VTH, the level-shifter delay and the RTL latency.
     - model_agreement at every corner: the model and the extracted transistors give the same count at 22 pF (447, 488 and 407)
   * - R4
     - Neither planted circuit fault moves a model figure, because start charge and a bent pump current do not depend on Cs.
     - high
     - The buffer fault (PMOS pair strapped off) is caught by buffer_tracking, and the pump fault (cascode bias shorted to the output) by pump_flatness. The model-moving fault is taken up in T2.
     - the faults check on the drawn core; the model-moving fault is taken up in T2
   * - R5
     - At vc = 0.05 V with the 10 uA bench load the buffer must source or sink about 15 uA, since the dump leg is in triode.
     - medium
     - Buffer output rated at ±20 uA over 0.05 to 2.0 V at ss_cold. buffer_dc runs both steering states and both load signs.
     - buffer_dc
   * - R6
     - C_ER = 4095, or range 01 with 140 pF: a 12-bit counter wraps, a shorted channel never ends and a large one reads small.
     - medium
     - Saturating counter, cerr at C_ER or at terminal count, and the scan goes on.
     - logic cases with C_ER of 4094 and 4095 and csen never rising
   * - R7
     - A range change in mid-conversion latches a wrong count, and 140 ns is too short for Iref to settle.
     - medium
     - rng is applied only at the start of a scan and followed by N_RANGE cycles.
     - logic case with rng changed mid-conversion; the iref_step row (51 cycles to 0.1 % at ss_cold against N_RANGE = 160)
   * - R8
     - One channel reconverted at 140 pF behind 2 kOhm: 128 cycles leave 0.3 count.
     - low
     - N_GAP = 160 cycles.
     - logic case with one channel enabled
   * - R9
     - Slopes of 0.033 to 1.04 V/us over the corners fall outside a delay table of 0.036 to 1 V/us.
     - low
     - Comparator delay tabled over 0.025 to 1.5 V/us.
     - comp_delay prints 0.025 to 1.5 V/us, and the model's comparator table spans 0.025 to 1.41 V/us at tt; the model fails on a slope outside its table
   * - R10
     - Pump output resistance of 40 MOhm gives 0.975 % against the 1.0 % row, with no room for layout.
     - low
     - Design for more than 100 MOhm (0.4 %).
     - pump and pump_flatness on the extracted core; the schematic gives 0.19 % at tt
   * - S1
     - A one-cycle reset during a 140 pF conversion at 1.9 V: the electrode discharges only through its own reset switch, and with 4 DSW cycles before the next Cstart it reads about 940 counts with no flag.
     - high
     - Every channel's reset gap restarts at reset, and the range settling time starts there too, so all sel stay low and DSW high for the larger of N_GAP and N_RANGE before the first Cstart.
     - logic case with a reset in mid-conversion
   * - S2
     - After one scan at range 01 with four 140 pF electrodes every channel overruns and is skipped, and nothing short of a full reset brings them back when the range returns to 00.
     - medium
     - A restart input and any new range code clear the skipped channels. rng is still sampled while no channel is active.
     - logic cases with an overrun followed by a range return and by a restart
   * - T1
     - Once the core has its layout key, every bench simulates the netlist extracted from the GDS, so a circuit fault that patches only an xschem cell changes nothing that is simulated and the faults check fails.
     - high
     - Each circuit fault in the core patches the schematic and the layout script with the same slip, so that LVS still matches in the copy, and its build remakes the netlists and the layout.
     - the faults check of both configurations, run after the core is drawn
   * - T2
     - The comparator fault of R4 (second-stage bias cut to a quarter) changes the delay by about 74 ns, of which at most a fifth appears as INL, far short of the 0.3 % row.
     - high
     - The model-moving fault is aimed at count noise. The estimate (0.5 count at 40 pF is about 1.24 mV rms at the comparator input) and the slips that fell short are in the failures document. The fault exchanges the sizes of the preamplifier's pair and loads, in the schematic and the layout script alike.
     - the faults check: comparator_swapped_preamp gives 0.519 to 0.545 count against the 0.5 limit at the three corners (0.106 to 0.120 without it), in the CI run of commit 6c78d68
   * - T3
     - The kit's LU.b flags an N+ area only when all of it lies beyond 20 um of every tie, so leaving out the ring beside the buffer pairs can pass it while the far end of a pair is 26 um from a tie.
     - high
     - The layout fault is caught by the per-point LU.b measurement of the project's own layout rules script.
     - the layout fault, a fault entry whose command is that script: the worst distance is 15.0 um with the ring and 32.7 um without it, and the kit's DRC then also reports LU.b on three units of the NMOS pair
   * - T4
     - The drawn core, the model, the flow and five faults push CI to about 250 CPU-minutes, over the 30 minutes on 8 cores.
     - medium
     - buffer_dc holds each level 1 us, and convert stops a few cycles after its fourth Cend.
     - the wall time of the CI run: 31.3 minutes on 8 cores with the drawn core, and 58.8 minutes (218 CPU-minutes) once the model, the flow and the comparator fault came in, which misses the aim; the faults check alone took 33.8 minutes. The CI run of commit 6c78d68, with the gain row of the whole channel added, took 64.3 minutes (247 CPU-minutes). With the faults aimed at short rows, the configurations run side by side and the channel's gain on two electrodes, the CI run of commit d498d34 took 38.0 minutes (219 CPU-minutes) with the whole channel drawn, and that of b170f2d 41.8 minutes
   * - T5
     - The controller's wait counters were 8 bits wide, so an N_RANGE of 256 or more wrapped to a few cycles, and the logic bench, which passed its own copy of the waits, could not see it.
     - medium
     - The counters are sized from their parameters, elaboration fails on a wait that the sequence cannot run, and the logic bench reads the waits from the controller it tests.
     - the logic bench run again with N_RANGE = 300
   * - U1
     - Power-down discharges the start-up capacitor C1 so that start-up fires on wake, but the PMOS kicker M9 drives tens of uA (about 70 uA at tt) into the bias core for the whole sleep, against a 1 uA budget.
     - high
     - A PMOS switch (M22) in M9's source leg, off in power-down, with C1 emptied behind it by M25, so that the kick comes only on wake.
     - iref_power_down, iref_bias_off and power_down_current in `signoff/spurt.toml`: the whole channel draws 0.53 nA in power-down at tt (iref_pd); a run outside the project read 1.9 pA through M9 at tt and 26.5 pA at ff_hot during sleep
   * - U2
     - Each R_T segment was one straight rppd of 0.5 by 196.6 um, which cannot lie in a compact reference, and a folded one fails LVS.
     - high
     - Each segment is four series units of 49.15 um and R0 three of 46.67 um, in the schematic and the layout alike, in chain order with a dummy at each end. The reference is 80.0 by 86.0 um. The extra contact heads lower Iref by 0.42 % at tt.
     - LVS of spurt_iref in `signoff/spurt_channel.toml`; range_ratio in `signoff/spurt.toml`, 30 mismatch samples at every corner on the drawn reference (0.023 to 0.375 % from 1.5, 2.0 and 2.5 at tt)
   * - U3
     - With the mux and the reference extracted, the channel configuration would rerun the four-channel convert for its gain row and double its CPU time.
     - high
     - The channel's gain bench is `bench/convert_pair.sp`, two electrodes of 10 and 22 pF that end after the second Cend.
     - the gain row of `signoff/spurt_channel.toml` and the CI phase times in the README
   * - U4
     - Wake is judged on Iref alone, so a first count 3 % off after wake would pass the gain row.
     - medium
     - N_WAKE is set from the first conversion after wake, which must lie within 1 count of a steady-state conversion at ss_cold.
     - wake_conversion in `signoff/spurt_channel.toml` on the drawn channel: 228 counts after a wake of N_WAKE = 250 cycles and 228 in the steady state at ss_cold; iref_wake: Iref within 0.1 % 2.66 us after pd falls at tt
   * - U5
     - An electrode tied to vdda is held at ground by its reset switch, which then carries 3.3 mA or more through the shared vssa strap.
     - medium
     - The tied-high case measures the reset current on the drawn channel, and the reset path of every mux slice is drawn for 1.6 mA by the maximum current densities of the kit's process specification (section 2.15): a 2.15 um Metal1 source plate and a parallel Metal2 plate to the vssa rail, a Metal1 and Metal2 drain plate with eight via1, seven via2 to a Metal3 plate over the ch pin, and the substrate ring tied to the rail every 0.5 um.
     - electrode_tied_high and electrode_fault_shift in `signoff/spurt_channel.toml`: 1.27 mA through the reset switch at tt with the electrode tied to vdda, cerr at Cstart, and the other channels within 0 counts of their fault-free counts
   * - U6
     - signoff's LVS fails on ideal elements, but spurt_ls carried Cw1 to Cw3 and spurt_channel.spice carried cw_iref, cw_ibb and cw_ibc.
     - high
     - The mux, level shifter and reference lost their wire loads to their layouts. The channel's three estimated loads moved into `spice/spurt_channel_wires.spice`, which only the benches of the channel as a netlist read, by instance path.
     - LVS of spurt_ls, spurt_mux, spurt_iref and spurt_channel in `signoff/spurt_channel.toml`
   * - U7
     - A shorted electrode at C_ER 4000 counts for 80 us on transistors, 22 to 40 CPU-minutes in one run; codes 10 and 11 at full scale need 38 to 46 us.
     - high
     - The transistor overrun case runs with C_ER = 200, and the per-code conversions with 5 and 10 pF, outside CI.
     - electrode_shorted in `signoff/spurt_channel.toml` (the shorted electrode counts 202 and raises cerr); `make codes` at commit 4d14e39 (30.0, 40.2 and 50.2 counts/pF at codes 01, 10 and 11 at tt); C_ER of 4094 and 4095 stay in the logic bench
   * - U8
     - Nine level shifters in one row are wider than the mux, and the channel side by side was estimated at 97 % of 0.045 mm2 before rails, shields and ports.
     - medium
     - The eight level shifters stand in two rows of four, the resistors are split into units, and the channel's gaps carry the shielded tracks.
     - spurt_channel.area_um2 from its GDS: 382.4 by 86.0 um, 32,886 um2 (0.0329 mm2) with rails, shields and ports
   * - V1
     - The csen driver is an inverter on vddl whose input lies in the vdda domain, so with vddl up and vdda absent csen reads high; every channel is then flagged at Cstart and skipped until a restart, and a count taken while Iref still starts is latched valid.
     - high
     - A vddl-side node (noa) is held low by an NMOS whose gate is vdda and otherwise pulled to vddl, and it gates the csen stage, so csen is low while vdda is absent. The controller waits N_WAKE after reset as after a wake, and a channel flagged at Cstart is tried again at the next scan while an overrun stays skipped. rst_n may be released as soon as vdda is in its range, because Iref is within 0.1 % 2.56 us after a 1 us supply ramp ends at ss_cold (startup), inside the 5 us of N_WAKE.
     - comparator_unpowered (csen under 0.02 % of vddl at every corner while vdda is below 1 V); logic cases with csen high through the first scans after reset; the transistor run with vdda ramped after reset is not built (signoff/pending)
   * - V2
     - Power-down reached only the reference, and with ibias_comp off the comparator's second-stage node, nbias and the buffer's output gates c2 and d2 rested where leakage put them, so an inverter could sit at mid-supply.
     - high
     - spurt_core gains pd_h and pd_hb. In power-down, pulls take the comparator's y, nbias and latch output q to vssa and its x2 and ibias to vdda, the buffer's c2, vabp and ibias to vdda and its d2 and vabn to vssa, and the pump's iref_p to vdda. The ninth level shifter stands alone in a third row of the mux above vc.
     - core_power_down, core_wake_current, core_csen_power_down and power_down_current; core_pd lists the 22 core nets that rest between the rails in power-down, each a diode of an unbiased chain, a node at vc's level or a node inside a stack that the pulls turn off, none the input of a logic gate; buffer_pm and buffer_tracking on the redrawn core in CI
   * - V3
     - Full scale (4095 counts) ramps at 0.0244 V/us at every range code, below the comparator table's first slope of 0.025 V/us, so the model stopped near full scale at codes 01 to 11.
     - medium
     - comp_delay starts at 0.02 V/us and the model's table adds a 300 pF ramp (0.0165 V/us at tt).
     - the model bench at ss_cold gives 4391 counts for 80 pF at code 11 with no table error
   * - V4
     - `make install` ran pip in the first python3 on PATH, which a Debian interpreter refuses outside a virtual environment (PEP 668).
     - medium
     - `make install` makes `.venv` with python3 -m venv and installs into it; every make target and `.ci/run` put `.venv/bin` first on PATH.
     - `make install test` in a clean clone with PATH of the system folders and an empty HOME, and the final `.ci/run` run the same way
   * - V5
     - signoff runs no antenna rules, and the project had no check of its own, though vc and the bias lines run over 300 um of Metal4 to gates.
     - low
     - `make rules` runs the kit's KLayout antenna deck on spurt_channel on one thread and fails on any violation, a missing or unreadable report, or a run that stopped early.
     - `make rules` in CI and in the layout fault's run (31 rules, no violation); tests/test_antenna.py flags a gate with a 100 by 100 um poly plate
   * - V6
     - Buffer phase margin figures were the worst of vc = 0.05, 0.5, 1.0, 1.5 and 2.0 V, which miss a lower margin between 1.0 and 1.5 V.
     - low
     - Each figure says so.
     - Results, Characteristics, Crossings
