Design failures
===============

Each entry gives what failed, why, and the fix. Entries are grouped by block and kept in the order they were met.

Charge pump (spurt_pump)
------------------------

Cascode short did not move the flatness
   A slave cascode shorted from drain to source was the first choice of planted pump fault, but it left pump_flatness at 0.18 to 0.23 % on the schematic. The 8u/4u slave alone has an output resistance near 100 MOhm, and the steering device cascodes it below about 0.8 V. The planted fault is a short between the cascode bias line and the pump output instead, which gives 55 to 97 % on the schematic and 55 to 94 % on the drawn core.

Reference generator (spurt_iref)
--------------------------------

No output headroom at ss_cold
   With a 10u/2u pass device and a 10u/4u input pair, the pass gate sat at 2.06 V and the op-amp tail at 2.20 V, which left 0.14 V across the output device. The pass device has body effect (its source is at 1.0 V) and the wide pair pulled the tail low. The pass device was widened to 20u/1u and the pair narrowed and lengthened to 4u/16u, which gives 0.40 V of margin at ss_cold.

Core current 26 % high
   With 118 um of rppd the beta multiplier ran at 1.58 uA, so each bias output gave 3.15 uA instead of 2.5 uA. The hand estimate of the weak-inversion current was off. The resistor is now 140 um long, which gives 2.45 uA at tt.

Loop gain near 55 dB
   The PMOS pair is in strong inversion and its load near the edge of saturation, so a longer pair did not help. A 2u/16u load mirror gained 4 dB. The rest is accepted, because the finite gain costs only -0.15 % of Iref.

Power-down bench started asleep
   The first power-down bench held pd high from time zero, and its operating point failed every method, the transient start included, because the core then had no power-down pins and some of its nodes lost their DC path with the bias off. The bench now starts awake and enters power-down in the transient, and the core's own pulls (see the comparator's and buffer's entries of the drawn channel's review) give those nodes a path.

Extra Via1 on the power-down clamps
   KLayout flagged V1.b four times on the first drawing of the clamps, because the kit's hv NMOS PCell already puts Via1 on the strips of a 1 um device. The added vias were removed, and the PCell's own join the start and gate columns.

Op-amp fault out of context
   The kicker's source switch moved the strip list and the vn track, so the layout hunk of the op-amp fault no longer applied. The patch was regenerated, passes DRC and LVS, and still fails startup at every corner.

Class-AB buffer (spurt_buffer)
------------------------------

Bottom mirror in triode
   5u/20u devices put the mirror gate at 1.7 V, and the loop gain collapsed. The devices now have a W/L of 2 and a higher NMOS cascode bias, which sets the mirror drains near 0.4 V.

PMOS pair and cascodes in triode at ff_hot with vc at 0.05 V
   The pair drains at 0.56 V were too high for the low PMOS threshold, and the PMOS cascodes were left 0.1 V. Tracking error was 6.4 mV and gain 24 dB. The mirror drains were lowered, the PMOS mirrors run at half the overdrive, the floating-source PMOS was widened, the cascode bias diode was retuned and the PMOS output device was made smaller, which lowers its gate node.

Phase margin of 51 degrees at ff_hot with vc at 1.0 V
   The 400 um2 of gate of the bottom mirror put a pole near 10 MHz, and the current switch makes a common-mode path through that pole in the transition region. The mirror was shrunk to 10u/5u, which raised the margin to 67.6 degrees and the offset sigma from 2.1 to 3.05 mV.

Phase margin of 51 to 53 degrees with a 5 kOhm nulling resistor
   The resistor was raised to 26 kOhm, which moves the left-half-plane zero onto the second pole.

Tracking error close to its row
   The first cut tracked within 9.1 mV as mean plus three sigma, against the 10 mV row, which left no room for the layout. Mismatch runs with one pair mismatched at a time gave these offset sigmas at vc = 0.05 V: bottom mirror MN1/MN2 2.5 mV, PMOS pair 1.9 mV, top sources MP1/MP2 1.0 mV, and at vc = 2.0 V the NMOS pair 1.8 mV. Every other device gave under 0.1 mV. The mirror's share is its threshold spread times the ratio of its gm (57 uS) to the PMOS pair's (30 uS), and its W/L is set by the 0.4 V drains, so only its area can grow. The PMOS pair was widened to 40u/1u, which raises its gm in weak inversion, the NMOS pair was made 25u/4u, MN1/MN2 20u/10u and MP1/MP2 48u/8u. The larger NMOS pair cut the phase margin to 45 degrees at ff_hot with vc at 1.5 V, and the Miller capacitors were raised from 12u x 12u to 18u x 18u, which gives 67 degrees. Tracking as mean plus three sigma is now 3.4 to 3.6 mV on the schematic and 4.5 to 4.8 mV on the extracted core over the three corners.

Switch node left at zero current
   With the core drawn, the pump bench at ss_cold reached its operating point only through the transient fallback. A 1 TOhm shunt on each node of the extracted core in turn showed that only the constant-gm switch node swd mattered. With vc near ground the PMOS pair takes the whole tail current, so the diode MNT1 on swd carries none, and at -20 C its conductance at zero current is too small to set the node. A 1u/16u PMOS from the ibias line now feeds swd about 80 nA at all times. The NMOS tail then carries that much at low vc, which changes neither the tracking nor the phase margin measurably.

Supply trimmed the wrong way
   Shrinking the output replica diode raised the quiescent current. The quiescent current is the replica current times the output-to-replica ratio, so the replica was widened to 3u instead, which gives 44.9 uA at tt.

Class-AB devices conducting in power-down
   With c2 pulled to vdda and d2 to vssa, the class-AB bias devices MA and MB still carried about 3 uA from c2 to d2, because their gates floated. vabp and vabn are pulled to the rails in power-down too.

Comparator (spurt_comp)
-----------------------

Preamplifier loads too weak
   Loads of 1u/6u needed 2.0 V of source-to-gate voltage at ss_cold. The preamplifier outputs fell to 1.0 V, the input pair went into triode and the preamplifier gain was 0.6. Loads of 1u/2.5u give a gain of about 6.

Delay too long at slow slopes
   With L = 1u in the second and third stages the delay at 0.025 V/us was 44 ns at tt and 92 ns at ss_cold. At slow slopes each high-gain node's delay is its capacitance over its output conductance. L = 0.5u in the second stage and in its PMOS follower brings that delay to about 21 ns with a total gain still near 20,000.

Short third-stage sink
   An L = 1u sink did not mirror its 4u reference, so the third stage sat at 0.15 V with zero input. That added 0.5 mV of offset and pushed the slow-slope delay from 21 to 36 ns at ss_cold. The sink keeps the reference length.

Noise over 300 uV
   With 1u/1.25u loads the input-referred noise was 324 uV at tt. The noise integrated at the preamplifier output falls with its gain, so the loads were made 1u/2.5u (219 to 255 uV).

Preamplifier output with no current at -20 C
   In CI, buffer_dc at ss_cold with mismatch sample 26 reached its operating point only through ngspice's transient fallback, in all four of its runs. The bench holds vth at 2.5 V and starts vc at 0.05 V, so M1 is off and its diode load M3 carries no current, which leaves outn set by leakage alone. A 1 TOhm resistor from each net of the extracted core and of the reference to ground was tried in turn on the operating point of that run, and only the one on xcomp_outn made it converge without the fallback. The same sample had converged in the previous CI run. The redrawn reference schematic lists its devices in a new order, which is the only change in that bench's netlist, so the mismatch draws moved. Each preamplifier output now has a keep-alive sink to vssa with its gate on nbias, as the buffer's switch node has. MK1 and MK2 are 0.3u/5u and carry 0.37 uA each at tt, 9 % of the pair current. A sink of 0.1 uA would need a length near 14 um, which the free space over MB2 does not hold, and 0.37 uA lowers the preamplifier gain only from 6.5 to 6.25. The two sinks are drawn as one two-finger device over MB2 that shares its source strip. With them, buffer_dc at ss_cold converged in all 30 mismatch runs without the fallback, and comp_delay at tt, which had stopped at 0.54 us with "timestep too small" at vth on the comparator schematic, ran to its end. The longer outn and outp tracks to the sinks add capacitance to the preamplifier outputs, so the comparator input noise of the extracted core fell from 233 to 182 uV rms at tt.

Keep-alive strips under the Metal1 minimum area
   The first drawing of the keep-alive sinks failed the kit's DRC with three M1.d errors (Metal1 area under 0.09 um2), one on each source and drain strip. The 0.3 um wide device leaves its contact strips too short. Each strip's Metal1 is now drawn 0.55 um long, upwards and away from the gate contacts, and DRC and LVS pass.

Model-moving fault out of reach of a sizing slip in the drawn footprint
   The planted comparator fault must fail count_noise at every corner. At 40 pF the ramp is about 0.124 V/us at tt, so 0.5 count rms is about 1.24 mV rms at the comparator input, against 0.22 to 0.25 mV in the design at the time, and the pump adds about 0.085 count. The noise integrated at the preamplifier output is close to kT/C, so a slip has to cut the preamplifier gain to move it. Single-device slips that fit the drawn rows were simulated on the comparator schematic at the three corners: the input pair at minimum size (0.54 mV at tt), the loads at minimum length (0.54 mV), both (1.19 mV at tt but 1.02 mV at ss_cold), and the loads' gates on vssa (0.64 mV). A tail at the wrong length either left the noise under 1.2 mV or stopped the comparator from tripping at ss_cold. The fault that is built exchanges the sizes of the input pair and the loads (pair 1u/2.5u, loads 8u/1u), which gave a preamplifier gain near 0.5 and 1.26 to 1.59 mV, and count noise of 0.56 to 0.59 count, before the keep-alive sinks. The layout script draws the pair as four 0.5 um fingers and the loads as ten 2 um fingers in the same footprint.

Operating point of the comparator fault
   With the preamplifier of the comparator fault, outn floats within a few millivolts of vdda while vinp is low, because the wide load carries almost no current. For most placements of the pair and loads ngspice needed its transient fallback for the operating point of the vc charge table at tt, and one placement stopped comp_table at ff_hot with "timestep too small". The fault places the pair at 9.7 um with the loads half a pitch east of it, where every deck converges at every corner. A later change to the core can tip the fault back into a failed operating point, so the faults check must be rerun after any change to the core. Since the keep-alive sinks were added, outn of the fault sits at 2.67 V with vinp low at tt instead of floating, and the placement is kept. The sinks also lowered the fault's noise, which now gives 0.519 to 0.545 count at the three corners.

csen read vddl with vdda absent
   The csen inverter runs on vddl, but its input lies in the vdda domain, so with vdda at 0 V the input read 0 V and csen read vddl. A vddl-side node (noa), pulled low by an NMOS whose gate is vdda and latched by a keeper, now gates a NOR on vddl that drives csen. It releases once vdda passes 1.3 to 1.9 V over the corners and then draws no static current. csen still pulses high for about 250 ns while vdda passes 1.6 V if pd is low during the ramp, because the comparator has no bias yet, so rst_n is to be released only once vdda is within its range; with pd held through the ramp there is no pulse.

NOR drawn in the wrong order
   The NOR's series PMOS were first drawn in the opposite order to the schematic, and LVS caught it.

pd_hb stub on the vc via
   A stub of the comparator's pd_hb first ran at y 30.8 um, where the channel's vc via stack lands on the core's vc trunk, and the channel extraction shorted pd_hb to vc. The stubs now keep clear of y 30.5 um.

Controller (spurt_ctrl)
-----------------------

Charged electrode read as a count of two
   The logic bench selects an electrode that is already above VTH. The plan checks the synchronised csen one cycle after Cstart, but the two-stage synchroniser still holds the value from before sel rose, so the conversion started, stopped two cycles later and returned a count of 2 with LatchValid and no cerr. The controller now waits N_SENSE = 4 cycles after Cstart, which covers the falling edge of DSW, the comparator delay and both synchroniser stages, before it decides between chg and cerr. The count does not change, because counting starts with chg.

Restart pulse lost
   A one-cycle restart that arrived while a conversion was finishing was ignored, and the skipped channels stayed skipped. The request is now held until the controller is between conversions.

Discharge counter with two drivers
   The reset branch of the rising-edge block also cleared the discharge counter, which the falling-edge block drives. Icarus ran it as intended, but Yosys's default front end in the stock flow resolved the counter to a constant and built a netlist of 135 cells instead of about 530, with only a warning. The line is gone, the falling-edge block resets the counter alone, and the flow reads the RTL through slang (SYNTH_HDL_FRONTEND = slang).

Clock root over its fanout limit
   With CTS_BUF_DISTANCE = 100 the clock tree's root buffer drove 16 sinks, twice the Liberty fanout limit of 8. At 50 the largest clock fanout is 6. The flow bench prints electrical_violations so that this shows.

Hold slack of 92 ps at the fast corner
   HOLD_SLACK_MARGIN = 0.1 left 0.092 ns of hold slack at the fast corner once the 5 % derate was applied. At 0.2 the slack is 0.18 ns, for about 90 hold buffers.

N_SENSE of 2 accepted
   Elaboration accepted N_SENSE = 2, with which the two-stage synchroniser never shows a charged electrode before chg rises. The controller now requires N_SENSE of at least 3.

Cleared channel converted before channel 0
   The logic case of a range change in the middle of a scan found that the channels cleared by the new code were converted from where the scan stood, so a cleared channel came before channel 0. A new range code now starts the next scan from the first enabled channel.

Model and its bench
-------------------

Full scale searched beyond the comparator table
   The first search for the electrode at 4095 counts started at 1 pF, whose ramp of 3.7 V/us lies above the comparator table's 1.4 V/us, and the model stopped. The search now starts at 5 pF and grows its bracket by 10 % a step, so it never asks for a ramp far past full scale either.

Pump noise read from a parked pump
   The first noise deck held vc of the core at 1.0 V with chg_h high, and the pump current noise came out near 1e-17 A per root hertz. The trip latch has two stable states while chg_h is high, and the operating point picked the set state even with nodesets on the latch, so the pump was steered into vcp. The pump noise now comes from the leaf pump with its trip_h pin held low, fed by the reference as in the core. The comparator noise still comes from the extracted core, where the latch state does not matter.

Start charge that moved with the sample
   The start charge is found from a 10 pF ramp, sample by sample, as the charge on the electrode and on vc less the charge that the pump delivered. Between 0.2 and 0.7 V the estimates swung by 16 to 22 fC, because the buffer hands vc from one input pair to the other there and the gate charge it takes depends on the direction and speed of the ramp, which differ between the start run and the up and down ramps of the vc charge table. Above 0.8 V they agree within 1 fC. The model takes the mean of the samples above 0.8 V, and the start run lasts 3 us so that there are enough of them at every corner.

Co-simulated controller missing from the agreement run
   The agreement conversion ran in a copy of the project without build/rtl/spurt_ctrl.vvp. d_cosim then only warns of mismatched input and output counts, the controller never moves, and the run ended with no conversion. The model bench now stops when the file is missing or the warning appears. ngspice also lowers the case of the path in sim_args, so the project must sit at a path without capitals.

Noise spectra lost between analyses
   After a second .noise analysis, ngspice's current plot is the integrated noise and not the spectrum, and a one-point analysis makes no integrated plot at all, so the deck read stale vectors. The deck names the spectrum plots (noise1, noise3 and noise5) and gives every noise input source an AC value.

Channel assembly and benches
----------------------------

Level shifters missing from the mux netlist
   xschem did not find the project's own spurt_ls symbol and left the eight shifters out of spurt_mux with only a comment. The Makefile now passes the project's xschem folder through XSCHEM_USER_LIBRARY_PATH, and the build fails on any netlist without its subcircuit.

Level shifters missing from the bench netlist
   The sign-off tool follows only subcircuit instances whose names start with a lower-case x, so spurt_ls was not included under the mux, the DSW gate floated and the operating point failed. The shifter instances in spurt_mux are named xsel0 and so on.

Pump parked during a DC sweep
   The set-dominant trip latch has two stable states while chg_h is high and vc is below VTH, and the DC operating point picked the set state, so the pump bench read 0.04 uA. The pump and buffer_dc benches now run as transients that raise chg_h after the latch has been cleared and step vc through its range.

Counter ran 1.5 times too fast
   The adc_bridge into d_cosim had two thresholds, so every clock edge passed through an unknown state, and Verilog takes both 0 to X and X to 1 as a posedge. The bridges now have one threshold at vddl/2.

Convert bench stopped at ff_hot
   With a 2 ns output step, four of six ff_hot runs stopped with "timestep too small" at a level-shifter input in the mux, each time just after a controller output changed. A 5 ns output step gave the same counts as a 1 ns step and let the nominal ff_hot run finish, but in the next full run six of fifteen mismatch runs of the gain row still stopped the same way. The bridges from d_cosim drove the interface cells with 100 ps edges. With 500 ps edges, the four ff_hot samples that had stopped all ran to the end, with gains of 18.1 to 18.3 counts/pF. A slower bridge delay (200 ps) did not help. The gain row stays open until every mismatch run has passed in CI.

Too short a record at ss_cold
   At ss_cold the gain is 9 % higher, and the fourth channel had not finished within 24 us. The record is now 26 us long, which leaves room for the 30 % gain spread.

CI judged an open sign-off as failed
   The CI script accepted only a last line of exactly "SIGNOFF OPEN", but the line goes on with a summary, so a run with nothing but pending items exited 1. The check now takes the verdict word followed by a space.

Operating point of one ss_cold mismatch run
   The fourth mismatch run of convert at ss_cold failed gmin stepping, source stepping and the transient start of its operating point, so the gain row had no value there. Two causes lay in the mux and the bench, and a third in the buffer showed once the core was drawn (see Switch node left at zero current).

   At time zero the controller drives every select and DSW low, so vc was joined to nothing but off transistors and gates, and its voltage was set only by picoamperes of leakage, which are smallest at ss_cold. A channel-only deck with every select low showed the same failure, and one with DSW high reached its operating point by gmin stepping. The mux now holds vc at ground through a stack of four NMOS devices, gated by the complements of the four selects, whenever no channel is selected. The stack is off during every conversion, and vc always has a DC path.

   With the stack in place, the second and fifth ss_cold runs still failed. The bench started from vc at 2.1 V and ch0 at 1.0 V through .ic, while at time zero the reset switch holds ch0 at ground and the stack holds vc there. The operating point then had to meet initial conditions that the circuit contradicts, and it converged or not by chance (a 1 TOhm shunt on almost any node of the pump, the comparator or the mux tipped it either way). Without the .ic lines the same decks converge by gmin stepping. A charged vc can no longer arise between conversions, and a charged electrode is emptied by its reset switch within tens of nanoseconds, so the bench now starts from its operating point. The charged-electrode case of the controller stays in the logic bench.

Lock check failed on a new locked file
   The first CI run after the comparator's keep-alive sinks failed the lock check, because the shared lock had gained the limits of the drawn channel (a gain row on the whole channel drawn and extracted) and the project had no copy. The file was copied in with the other locked limits, signoff/spurt_channel.toml runs its row, and the row stays open in signoff/pending until the channel is drawn.

Pump noise read from a parked pump
   When the model's pump noise was first taken from a second drawn core instead of the leaf pump, the count noise at tt fell from 0.113 to 0.074 count. The core's trip latch had settled in its set state in the operating point, so the pump carried 8.5e-15 A and only the buffer's noise reached vc. A nodeset on trip_h alone did not hold the latch, and the bench's threshold of 3.0 V lay outside the comparator's input range, which held csen high. The bench now sets the threshold to 2.0 V, and the model refuses a noise deck whose pump carries less than 1 uA. Nodesets on the latch's own nodes held it clear at tt, but in the next CI run the ff_hot deck settled in the set state again (3.2 pA of pump current) and the model refused it. The bench now holds the latch's q output at ground through 100 Ohm, which carries only 56 pA of leakage in the clear state and leaves the set state no solution.

Level shifter DRC on its first drawing
   The n-well ties of spurt_ls ran to the cell edge, where the well could not enclose them (NW.e1), the vssa tie sat 0.37 um from two NMOS gates (pSD.j1), and the strips of the 0.3 and 0.5 um devices fell short of minimum metal area (M1.d, M2.d). The ties are inset by 0.62 um, the vssa tie is 0.5 um tall, and the short strips have straps on both metals.

Mux guard rings in the substrate
   The first mux drawing had its PMOS well rings outside any n-well, since the PCell's own well covers only the device (NW.d1, NW.e1, LU.a, NBL.e). The n-well now reaches 0.62 um beyond each ring.

Select complement missing from three slices
   Reading the mux script before its first build showed that each sel_hb track ran from the level shifter to the hold gate only, so the slices of channels 1 to 3 were not joined to it. Each track now spans from its least to its greatest drop.

Resistor heads below minimum Metal2 area
   The kit's rppd cell in Magic puts its own Via1 and a Metal2 pad of 0.133 um2 on each head, under the 0.144 um2 minimum (M2.d). The reference script widens every head's Metal2 to 0.36 by 0.5 um. An extra Via1 on R0's heads sat 2.5 nm from the cell's own, because a unit of 46.665 um is off the 5 nm grid (V1.a), so R0's units are 46.67 um and no head gets a via of its own.

R_T unit shorted into the degeneration net
   The first LVS of the reference found an R_T unit joined to deg, whose Metal2 drops crossed the resistor heads. The deg track now lies above the heads.

Reference beyond LU.b reach
   The kit's DRC passed the first reference drawing, but the project's own LU.b measurement found N+ of M19 and M18 26.6 um from a substrate tie. A tie strip beside M19 and the row tie carried to the east edge bring the worst distance to 19.9 um.

Op-amp fault drawn by exchanging the gates
   The first form of the reference op-amp fault took the gates of M15 and M16 to each other's tracks, and its Metal2 risers met other drops (M2.b, M3.d) and shorted nets in LVS. The fault now exchanges the drains of the matched pair instead, which is the same circuit with the two names exchanged, and the patched copy passes DRC and LVS.

Transmission-gate fault built without the controller
   The first run of the TG phase fault stopped before simulating, because its build remade the netlists and the layout but not the controller that the conversion bench loads through d_cosim. The fault's build now includes the rtl target.

Range ratio operating point with mismatch
   The first 30-sample run of iref_ratio at tt failed the operating point of samples 2, 12 and 13 by every method, ending with NaN on every node. Removing the mux, a 1 TOhm shunt on chg_h alone, a nodeset on chg_h or the KLU solver each let sample 2 converge, and chg_h is driven by an inverter in every state, so the failure lies in the default solver's gmin stepping and not in a node without a DC path. The bench now solves with KLU, and all 30 samples converge.

Tie of the electrode-fault bench inside a compared conversion
   The bench first closed the tie of electrode 3 at 13 us, meant for channel 3's own first conversion, but at tt that conversion ran from 11.5 to 14.1 us in a later run and the tie cut it to 123 counts for 159, leaving channel 3 with no fault-free count. The tie now closes during channel 0's second conversion, so that conversion sees the tie's edge as well as the tie, and the bench checks that each fault switched where it means to. In the same run the tie current was not found, because the conversion record is written from a linearised plot; the bench returns to the transient plot first.

pd driven twice in the conversion include
   When the controller's pd output and the mux's pd input met in `bench/convert_channel.inc`, the include held pd low with a digital tie and also drove it from the controller, with a second interface cell on the same node. The tie and the second cell are gone, and pd reaches the channel through one interface cell from the controller.

Power-down stood in by behavioural sources
   The first unpowered-csen bench made pd_h and pd_hb with behavioural sources that followed vdda, standing in for the mux's level shifter. The bench now drives pd from 1.2 V logic through a drawn spurt_ls on the ramping vdda, and csen stays under 0.02 % of vddl at every corner while vdda is below 1 V.
