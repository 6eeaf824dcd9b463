SPURT capacitance-to-time converter channel
============================================

SPURT converts the capacitance of a touch electrode into a 12-bit count. You connect up to four
electrodes of 5 to 140 pF (pad and trace included), give the channel a 1.0 V reference, a 2.0 V
threshold and a 50 MHz count clock, and read one count for each electrode at about 20 counts per
pF. The channel runs from a 3.0 to 3.6 V analog supply and a 1.08 to 1.32 V logic supply, from
-20 to 85 C, on IHP SG13G2 (sg13_hv devices for the analog part, sg13g2_stdcell for the
controller).

A cascoded PMOS pump charges the selected electrode from ground with Ip = VREF / R_T, 5 uA at range
code 00, until a comparator sees vc reach VTH. The controller counts the clock meanwhile, so the
count is Cs VTH / Ip in clock periods plus a fixed latency. While no electrode is charging, the pump
current is steered into the dump node vcp, which a rail-to-rail class-AB buffer holds at vc. The
pump output therefore never changes voltage when it switches onto vc, and the count stays straight
down to the smallest electrode.

Every figure below carries a tag that says where it comes from:

- **extracted**: transistors, with the reference, mux, level shifters and core simulated from their
  drawn and extracted layouts (only the controller's interface cells are schematics);
- **schematic**: transistors, from the xschem schematics;
- **model**: the behavioural model in ``spurt/model.py``, built at each corner from tables that the
  model bench simulates on the extracted core;
- **RTL** and **flow**: the controller in Icarus, and the controller routed by the stock OpenROAD
  flow.

Operation
---------

The controller converts the enabled channels in turn. For each one it selects the channel with
sel, asserts Cstart for one cycle with the channel address on cadr, and opens the reset switch by
taking DSW low on the next falling clock edge. After N_SENSE = 4 cycles, in which the synchronised
csen must still be low, it raises chg and CNT_EN together and the count starts. When vc reaches VTH
the comparator's trip latch stops the pump and raises csen. Two clock edges later the synchronised
csen stops the count. The next edge takes chg and sel low, raises DSW on the falling edge and
asserts LatchValid for one cycle with the count on count[11:0] and the channel on swad. N_DSW = 4
cycles later Cend closes the conversion.

.. figure:: spurt_sequence.png

   One conversion, from the RTL with csen rising 230 ns after chg (RTL, ``make datasheet``).

The count of an electrode Cs is

    count = ceil((t_interface + t_ls + t_ramp + t_comp) fclk) + 2

where t_interface is the 0.3 ns of the controller's output edge and csen input in the testbench,
t_ramp is the time the pump takes to bring vc from its start voltage to VTH, t_ls is the
level shifter's delay on chg, t_comp is the comparator's delay to csen at the slope that Cs gives,
and the 2 is the synchroniser. t_ramp is the integral of (Cs + Cvc(V)) / Ip(V) from the start
voltage to VTH, less the start charge over Ip and less (R_TG + R_trace) Cs, the time by which vc
runs ahead of the electrode behind the gate and the trace.

A conversion of four channels at 140 pF takes 4 (count + N_SENSE + N_DSW + 3) clock periods. A new
range code is taken between scans, starts the next scan from the first enabled channel and is
followed by N_RANGE = 160 cycles before the next Cstart. Reset counts as a wake, so the first Cstart
comes N_WAKE = 250 cycles (5 us) after reset. A channel whose csen is already high at the end of
N_SENSE raises cerr for that conversion and is tried again at the next scan. A channel whose count
passes c_er or reaches 4095 raises cerr and is skipped until restart or a new range code. You may
release rst_n as soon as vdda is within its range, because Iref settles within 0.1 % 2.6 us after
a 1 us supply ramp at ss_cold, inside N_WAKE.

Ports
-----

.. list-table:: Channel (``spurt_channel``)
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vdda, vssa
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - level-shifter inputs and the csen output
   * - ch0 to ch3
     - inout
     - 0 to 2.0 V
     - electrode pads
   * - vref
     - input
     - 1.0 V
     - reference for Ip
   * - vth
     - input
     - 2.0 V
     - comparator threshold
   * - sel0 to sel3, dsw, chg, d1, d0
     - input
     - vddl
     - one-hot select, reset switch, charge enable, range code
   * - pd
     - input
     - vddl
     - power-down of the reference, buffer, comparator and pump bias; DSW must be high with it
   * - csen
     - output
     - vddl
     - high once vc has reached vth, cleared by chg low; low while vdda is absent or pd is high

.. list-table:: Controller (``spurt_ctrl``)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - 50 MHz count clock, asynchronous reset
   * - csen
     - input
     - comparator output, through a two-stage synchroniser
   * - rng[1:0], c_er[11:0], chan_en[3:0], restart
     - input
     - range code, overrun limit, enabled channels, restart of skipped channels
   * - sleep_mode, scan_request, power_down
     - input
     - scan with sleep, one scan for each rising edge of scan_request, and the host's power-down
   * - sel[3:0], dsw, chg, d1, d0, pd
     - output
     - channel controls, DSW and pd on the falling edge
   * - cstart, cadr[1:0], cnt_en, latch_valid, cend, cerr
     - output
     - conversion status
   * - count[11:0], swad[1:0]
     - output
     - result and its channel, valid with latch_valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Analog supply vdda
     - 3.0 to 3.6 V
   * - Logic supply vddl
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - VREF, VTH
     - 1.0 V and 2.0 V from a 1 kOhm source
   * - Count clock
     - 50 MHz
   * - Electrode
     - 5 to 140 pF, behind up to 1 kOhm of trace
   * - Range code
     - 00 for every figure of the characteristics table; 01 to 11 under Range codes

The corners are tt (3.3 V, 27 C), ss_cold (slow devices, worst-case passives, 3.0 V, -20 C) and
ff_hot (fast devices, best-case passives, 3.6 V, 85 C).

Characteristics
---------------

The table gives every row of the specification at the three corners, with the limit it is held
to. Transistor figures come from CI (``.ci/run``) on a clean clone of commit 2b2ffe5, model figures
from the model bench in the same run, and the controller's from its logic and flow benches there.
Ranges give the least and greatest of the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Tag
     - tt
     - ss_cold
     - ff_hot
   * - Channels converted correctly, of four
     - 4
     - extracted
     - 4
     - 4
     - 4
   * - Count at 10 and 22 pF
     -
     - extracted
     - 209, 449
     - 227, 490
     - 190, 409
   * - Gain, counts/pF, 5 mismatch samples
     - 14 to 26
     - extracted
     - 19.92 to 20.17
     - 21.75 to 21.92
     - 18.17 to 18.25
   * - Gain of the whole channel drawn, 10 and 22 pF, counts/pF
     - 14 to 26
     - extracted channel
     - 20.08
     - 21.83
     - 18.25
   * - Count at 5 and 140 pF
     -
     - model
     - 108, 2811
     - 118, 3067
     - 99, 2558
   * - INL over 5 to 140 pF, % of full scale
     - 0.3 (stretch 0.1)
     - model
     - 0.0080
     - 0.0077
     - 0.0081
   * - Count noise at 40 pF, counts rms (estimated from .noise)
     - 0.5
     - model
     - 0.114
     - 0.121
     - 0.108
   * - Model against transistors at 22 pF, %
     - 1.0
     - model, extracted
     - 0 (449 and 449)
     - 0 (490 and 490)
     - 0 (409 and 409)
   * - Scan of four channels at 140 pF, us
     -
     - model
     - 225.8
     - 246.2
     - 205.5
   * - Supply current, logic excluded, uA
     - 130
     - extracted
     - 83.9
     -
     -
   * - Pump current change over Vc = 0.05 to 2.0 V at 3.0 V, fed by the reference, %
     - 1.0
     - extracted
     - 0.190
     - 0.178
     - 0.203
   * - Buffer tracking at 3.0 V, 10 uA load, mean + 3 sigma of 30, mV
     - 10 (stretch 3)
     - extracted
     - 3.27
     - 3.26
     - 3.34
   * - Buffer phase margin, 140 pF switched in, worst of Vc = 0.05, 0.5, 1.0, 1.5 and 2.0 V with the pump parked (lower between 1.0 and 1.5 V, which these levels do not sample), degrees
     - 55
     - extracted
     - 73.5
     - 76.0
     - 66.5
   * - Reference loop phase margin, degrees
     - 55
     - extracted
     - 79.2
     - 80.1
     - 78.0
   * - Reference current 20 us after supply ramps of 1 and 100 us, uA
     - 3.5 to 6.5
     - extracted
     - 4.97
     - 4.55
     - 5.45
   * - Reference settling after a range step, cycles to 0.1 %
     - 80
     - extracted
     -
     - 51.1
     -
   * - Comparator input noise, uV rms
     -
     - extracted
     - 187
     - 175
     - 200
   * - Controller bench failures, RTL and gate level
     - 0
     - RTL, flow
     - 0, 0
     -
     -
   * - Routed controller: violations, setup and hold slack (slow, fast), ns
     - 0, 0, 0
     - flow
     - 0, 2.752 and 3.406, 0.490 and 0.171
     -
     -

The buffer tracking misses its stretch limit of 3 mV at every corner. Every other row meets its
limit, the INL row also its stretch limit. The gain row is also held on the whole channel drawn
and extracted as one block, on two electrodes of 10 and 22 pF. Every operating point converged
without ngspice's transient fallback.

Modes
-----

Range codes
~~~~~~~~~~~

The range code d1 d0 adds R2 and R3 to R_T, so Ip falls to 1/1.5, 1/2 and 1/2.5 of its code-00
value and the gain rises to 30, 40 and 50 counts/pF for small electrodes. Full scale (4095 counts)
then lies near 136, 102 and 82 pF at tt. The controller applies a new code between scans and waits
N_RANGE = 160 cycles before the next Cstart.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Tag
     - tt
     - ss_cold
     - ff_hot
   * - Ip(00)/Ip(code) from 1.5, 2.0 and 2.5, largest distance of 30 mismatch samples, %
     - 1.0
     - extracted
     - 0.332
     - 0.314
     - 0.359
   * - Gain at codes 00, 01, 10, 11, counts/pF
     - 
     - model
     - 20.0, 30.0, 40.0, 50.1
     - 21.8, 32.8, 43.7, 54.7
     - 18.2, 27.3, 36.4, 45.5
   * - Full scale (4095 counts) at codes 00, 01, 10, 11, pF
     - 
     - model
     - 204, 136, 102, 81.5
     - 187, 125, 93.3, 74.6
     - 224, 150, 112, 89.6
   * - INL at codes 00, 01, 10, 11, 5 pF to 140 pF or full scale, % of full scale
     - 0.3 at code 00
     - model
     - 0.0080, 0.0055, 0.0046, 0.0041
     - 0.0077, 0.0055, 0.0046, 0.0041
     - 0.0081, 0.0055, 0.0044, 0.0040
   * - Gain at codes 01, 10, 11 from 5 and 10 pF, counts/pF
     - 
     - extracted channel
     - 30.0, 40.2, 50.2 (counts 162 and 312, 214 and 415, 267 and 518)
     - 
     - 

The range ratios hold to 0.36 % with mismatch on the drawn reference, so a count taken at one code
can be compared with one taken at another within that figure. Range-code figures of the model come
from the CI run of commit 2b2ffe5, and the transistor gains from ``make codes`` (run at tt on commit 4d14e39).

Power-down and wake
~~~~~~~~~~~~~~~~~~~

With pd high the reference turns its bias core and op-amp off, opens the source of its start-up
kicker and empties the start-up capacitor, so that start-up fires again on wake and not during
sleep. The core pulls every gate that would float to a rail, keeps the trip latch clear and csen
low, and DSW (high with pd) holds vc at ground. When pd falls, the reference restarts through its
own start-up, and the controller waits N_WAKE = 250 cycles before the next Cstart.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Tag
     - tt
     - ss_cold
     - ff_hot
   * - Channel supply current in power-down, uA
     - 1 at tt, 5 at ff_hot
     - extracted
     - 0.00053
     - 
     - 0.0026
   * - Reference, mux and core in power-down, nA
     - 
     - extracted
     - 0.011, 0.012, 0.89
     - 0.0096, 0.0032, 0.73
     - 0.082, 1.17, 1.73
   * - Wake, pd falling to Iref within 0.1 %, us
     - 20
     - extracted
     - 2.66
     - 2.96
     - 2.38
   * - First count of 10 pF after a wake against the next, counts
     - 1
     - extracted channel
     - 
     - 0 (228, 228)
     - 
   * - Pump current after a power-down against before, %
     - -0.5 to 0.5
     - extracted
     - -0.10
     - -0.05
     - -0.16
   * - csen while vdda is below 1 V, % of vddl
     - 10
     - schematic
     - 0.0013
     - 0.0025
     - 0.019

The power-down figures come from the CI run of commit 2b2ffe5. The csen row holds the core with
vddl at its corner value and vdda at 0 V until a 10 us ramp, with pd low through the mux's level
shifter, and comes from ``signoff sim`` of that bench at commit 1799231.

Scan with sleep
~~~~~~~~~~~~~~~

With sleep_mode high the controller keeps pd high until a rising edge of scan_request, wakes,
converts each enabled channel once and raises pd again with the last Cend. The model gives the
mean supply current of such scans from the channel's current during a conversion and in
power-down, both simulated at the model's corner (CI run of commit 2b2ffe5).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Tag
     - tt
     - ss_cold
     - ff_hot
   * - Supply current while converting 40 pF, uA
     - model, extracted
     - 83.6
     - 67.4
     - 107.5
   * - Awake time of one scan of four 40 pF electrodes, wake included, us
     - model
     - 70.6
     - 76.5
     - 64.8
   * - Mean supply current at 120 Hz, uA
     - model
     - 0.71
     - 0.62
     - 0.84

Electrode faults
~~~~~~~~~~~~~~~~

An electrode shorted to ground never reaches VTH, so its count passes c_er and the controller
raises cerr and skips the channel until restart or a new range code. An electrode tied to a supply
already holds csen high when its channel is selected, so the controller raises cerr at Cstart and
tries it again at the next scan. While its channel is not selected, the reset switch holds the pin
at ground and sinks the current that the short supplies, up to 1.6 mA, for which the reset path of
every mux slice is drawn. The other channels convert as usual. The electrode-fault bench runs three
scans of 5, 7.5, 5 and 7.5 pF with C_ER = 200 on the drawn channel: a fault-free scan, a scan with
electrode 3 tied to vdda (the tie closing during channel 0's conversion), and a scan with electrode
0 shorted to ground through 1 kOhm.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Tag
     - tt
     - ff_hot
   * - Counts of 5, 7.5, 5, 7.5 pF in the fault-free scan
     - 
     - extracted channel
     - 109, 159, 109, 160
     - 99, 145, 100, 145
   * - Tied electrode: cerr at Cstart, count
     - 1 case
     - extracted channel
     - yes, 0
     - yes, 0
   * - Shorted electrode: cerr past C_ER = 200, count
     - 1 case
     - extracted channel
     - yes, 202
     - yes, 202
   * - Largest change of the other channels' counts
     - 1 count
     - extracted channel
     - 0
     - 1
   * - Reset switch current of the tied electrode, mA
     - 1.6
     - extracted channel
     - 1.28
     - 1.59

The tt column comes from the CI run of commit 2b2ffe5, and the ff_hot column from one run of the
same bench at ff_hot (``signoff sim signoff/spurt_channel.toml faults --corner ff_hot``) on commit
6d770f4, which has the same bench, the same channel and the reset path drawn for 1.6 mA.

Drift
~~~~~

.. figure:: spurt_gain_drift.png

   Gain of the drawn channel against temperature at 3.3 V and against vdda at 27 C, at tt, from 10
   and 22 pF (extracted channel).

The gain is the difference of the counts at 22 and 10 pF over 12 pF, so it moves in steps of 1/12
count/pF. It rises from 19.92 counts/pF at -20 C to 20.25 at 85 C, 1.7 % over the range, and stays
within one step (20.00 to 20.08) from 3.0 to 3.6 V. The count at 22 pF moves by 8 counts over
temperature and by 1 count over supply. The curves come from
``make drift`` at commit 4d14e39, which runs the two-electrode conversion of
``signoff/spurt_channel.toml`` at tt over the temperatures and supplies with ``signoff sim`` and
draws them with ``doc/drift_plots.py``.

Curves
------

.. figure:: spurt_count.png

   Count against Cs and its INL from the line through 5 and 140 pF (model).

.. figure:: spurt_pump_current.png

   Pump current against Vc at each corner (extracted).

.. figure:: spurt_buffer_tracking.png

   Buffer tracking Vc' - Vc against Vc, with the pump charging vc and parked on vcp, without
   mismatch (extracted). The tracking row holds the mismatch run with a 10 uA load.

.. figure:: spurt_buffer_loop.png

   Loop gain and phase of the buffer at Vc = 1.0 V with the 140 pF electrode switched in
   (extracted, tt).

.. figure:: spurt_comparator_delay.png

   Comparator delay from vc crossing VTH to csen, against the slope at VTH (extracted).

The curves are made by ``make datasheet``, which runs the model and buffer_ac benches at the three
corners with ``signoff sim`` into ``build/datasheet`` and then ``doc/datasheet_plots.py``. The
sequence comes from ``bench/logic/sequence.sv`` in Icarus. The curves shown here come from
``make datasheet`` at commit 5e1a2a6.

Design
------

.. figure:: spurt_pump_schematic.png

   Charge pump, with the operating point at tt beside each device (schematic).

.. figure:: spurt_buffer_schematic.png

   Class-AB buffer, with the operating point at tt beside each device (schematic).

.. figure:: spurt_channel_layout.png

   The drawn channel, 382.4 um by 86.0 um (0.0329 mm2): reference on the left, mux in the middle,
   core on the right. Electrode pins are on the bottom edge, logic pins on the top edge, and the
   bias lines and vc run on shielded Metal4 tracks.

.. figure:: spurt_core_layout.png

   The drawn core, 247.0 um by 86.0 um: comparator at the lower left, pump above it, buffer on the
   right.
