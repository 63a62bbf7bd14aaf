Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the
requirements and the plan. Each finding below is a case that breaks the plan, worked through
by hand or with a behavioural loop model. The table gives the fix that the design carries and
the run that covers the case now. A case without a run yet is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An 80 mV NRZ direct step is a resistor ratio while the integrator step follows 1/RC. At
       slow_hot the direct path is 1.5 times the integrator path and a loop pole leaves the unit
       circle (SNDR about 50 dB, DC error up to 1.6 %).
     - blocker
     - The RZ window is centred on the pulse, so half of each RZ step is the direct path and
       tracks RC. The NRZ step is cut to about 10 mV per code (1 uA into R_s = 5 kohm).
     - ``modulator`` DC rows at every corner. The ``model`` SNDR row is not built yet.
   * - 2
     - RZ current in the second half of the period slopes the integrator during only the trailing
       half of the pulse, so the width carries the product of successive codes (SNDR 46 to 63 dB).
     - blocker
     - clk2x is divided into clk and clkq. The RZ window is clkq (T/4 to 3T/4), centred on the
       carrier minimum, and the carrier and DAC switches have identical local drivers.
     - ``modulator`` prints ``window_offset_ns``, the offset of the window centre (at the
       steering gates) from the carrier minimum. The model sweep of the offset is not built yet.
   * - 3
     - Pulses above 80 % duty start before the logic bits and a slow NRZ node have settled.
     - blocker
     - R_s of 5 kohm (tau near 0.3 ns), NRZ step small, RZ window opening at 2.5 ns after the bits.
     - ``modulator`` at every corner. The flow's slack at the slow corner is not built yet.
   * - 4
     - At the cold corners the comparator's inputs need opposite device types.
     - blocker
     - Both comparator pairs are NMOS. The carrier mean is servoed to vcm + 0.11 V and vp, vn
       are lifted by PMOS current into R_s.
     - ``modulator`` at slow_cold and fast_cold, ``carrier`` prints the comparator delay over the
       crossing levels of 10 to 90 % duty.
   * - 5
     - Calibration with 8/7 trim steps stops anywhere in 41 to 49 MHz.
     - serious
     - 4-bit trim on 14 units, 8-clock windows, start code from a table.
     - Not built yet (the calibration). The ``ring`` bench prints the free-running frequency.
   * - 6
     - Both sample registers are clear after reset, so the first XOR is the phase itself.
     - serious
     - The DAC holds a 4/3 alternation until both registers hold ring samples. The calibration's
       reference sample comes with the calibration.
     - ``modulator`` runs from reset. The logic bench is not built yet.
   * - 7
     - The 64-cycle mean errs by the change of integrator state across the window, up to 0.78 %
       of full scale.
     - serious
     - Centred timing, R_b = 4 R_in + 40 ohm, both RZ edges from one driver, OTA gain near 66 dB.
     - ``modulator`` prints each level's error and the integrator state change.
   * - 8
     - Model and transistors start their windows from different states, so the agreement row
       fails by chance.
     - serious
     - Compare state-corrected means in both runs.
     - Not built yet (the model).
   * - 9
     - DAC flicker noise was left out of the budget.
     - serious
     - Each RZ unit has 90 um2 of sink gate (two 45 um2 halves).
     - ``noise`` prints the DAC's thermal and flicker shares at every corner.
   * - 10
     - The modulator run is close to a 30-minute run limit.
     - serious
     - ``minutes = 60`` on the modulator bench, only the needed nodes saved.
     - The README's results give each bench's run time at one corner on one core. The modulator
       run had not finished after 60 minutes, so this finding is still open.

Second review
-------------

A second reading of the plan against the specification found four more cases. Each was checked
with the shortest run that shows it, and each is kept as a row of the project's own configuration
or as an item of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The DAC step reaches the comparator through the integrator, which lags an ideal integrator by
       about one loop time constant, while the carrier reaches it directly. At a 200 MHz loop the
       lag is 0.8 ns against the 0.1 ns budget of the RZ window.
     - serious
     - None yet. A resistor in series with each C_int would cancel the lag, and the SNDR model must
       carry the remaining offset.
     - Row ``integrator_lag_ns`` on the ``ota`` bench (0.35 to 1.0 ns over the corners), pending.
   * - R2
     - Fast silicon on the lowest supply at -40 C runs the ring fastest, and slow silicon on the
       highest supply at 85 C slowest, and no locked corner has either.
     - serious
     - The trim range must cover both. A fifth trim bit is the plan's margin if it does not.
     - Rows ``ring_fast_low_supply_mhz`` (trim 0, ff, -40 C, 1.08 V) and
       ``ring_slow_high_supply_mhz`` (trim 15, ss, 85 C, 1.32 V) on the ``ring`` bench. The first
       gives 47.7 MHz against 50 MHz.
   * - R3
     - clkq's edges come from the falling edges of clk2x, so the window centre moves by
       (duty - 50 %) x 5 ns. A 45 % clk2x puts it 0.25 ns early.
     - serious
     - A clk2x duty limit and a routed clk-to-clkq skew constraint, together within 0.1 ns.
     - Not built yet (the flow and the model's offset sweep), listed as ``clk2x-duty``.
   * - R4
     - With bcs resistors at -40 C the carrier current rises while a 1.08 V supply leaves the PMOS
       source least headroom, so the ramp bends near its top and the servo moves the mean.
     - serious
     - None yet. A larger C_tri with C_int scaled with it would restore the headroom.
     - Row ``carrier_low_supply_offset_mv`` on the ``carrier`` bench at ff, bcs, -40 C and 1.08 V:
       the mean sits 90 mV above vcm against 100 to 120 mV, pending.
