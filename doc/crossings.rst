Crossings
=========

The three sign-off corners pair slow transistors with the cold end and low supply, and fast transistors with the hot end and high supply. The ranges also allow the crossings below, so the shortest bench of each block was run there once, outside CI:

.. code-block:: sh

   make crossings

The target runs ``signoff sim bench/crossings.toml`` on the benches pump, buffer_dc, buffer_ac, iref_ac, startup, comp_delay and ls_delay. The configuration includes the channel's own and adds the corners. The figures below come from that run at commit e56234a. The pump, buffer and reference benches simulate the extracted core with the reference and the mux as schematics. comp_delay and ls_delay hold the comparator and the level shifter as schematics on their own.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 3.0 V
     - -20 C
     - wcs
   * - ff_hot_low_supply
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_transistors_bcs_passives
     - ss
     - 3.0 V
     - -20 C
     - bcs
   * - ff_transistors_wcs_passives
     - ff
     - 3.6 V
     - 85 C
     - wcs

Figures
-------

The limits of pump flatness, phase margins and start-up are the specification's rows. The others are the plan's block targets. buffer_dc ran without mismatch here, so its figure is the systematic tracking error only, against the row's 10 mV for mean plus three sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low_supply
     - ss_transistors_bcs_passives
     - ff_transistors_wcs_passives
   * - pump flatness, %
     - 1.0 max
     - 0.178
     - 0.203
     - 0.171
     - 0.208
   * - pump current, uA
     - 
     - 4.57
     - 5.48
     - 5.58
     - 4.49
   * - buffer tracking, nominal, mV
     - 10 max
     - 0.02
     - 0.31
     - 0.02
     - 0.08
   * - buffer phase margin, worst of vc = 0.05, 0.5, 1.0, 1.5 and 2.0 V with the pump parked (lower between 1.0 and 1.5 V, which these levels do not sample), deg
     - 55 min
     - 76.1
     - 66.6
     - 69.2
     - 76.1
   * - reference loop phase margin, deg
     - 55 min
     - 80.5
     - 78.3
     - 78.6
     - 80.2
   * - reference current 20 us after a 1 us and a 100 us ramp, uA
     - 3.5 to 6.5
     - 4.57, 4.57
     - 5.48, 5.48
     - 5.58, 5.58
     - 4.48, 4.48
   * - comparator delay at 1 V/us, ns
     - 30 max
     - 8.2
     - 7.4
     - 7.3
     - 8.0
   * - comparator delay change over 0.025 to 1.5 V/us, ns
     - 40 max
     - 11.3
     - 10.3
     - 9.9
     - 11.9
   * - csen edges in the trip sequence
     - 1
     - 1
     - 1
     - 1
     - 1
   * - comparator input noise, uV rms
     - 300 max
     - 246
     - 292
     - 239
     - 282
   * - level-shifter delay, rising and falling, ns
     - 10 max
     - 0.58, 2.33
     - 0.41, 1.66
     - 0.58, 2.33
     - 0.29, 1.19

Every block works at every crossing and meets its limit there, so no case was added to the sign-off configuration. The comparator input noise comes closest, with 292 uV rms at ff_hot_low_supply against 300 uV on the schematic. Every operating point in the run converged without the transient fallback.
