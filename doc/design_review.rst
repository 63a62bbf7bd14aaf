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
       tracks RC. The NRZ step is cut to about 10 mV per code (5 uA into R_s = 1 kohm).
     - ``modulator`` DC rows at every corner, and the ``model`` SNDR row (65.4 to 72.0 dB over
       the corners, unmet at fast_cold).
   * - 2
     - RZ current in the second half of the period slopes the integrator during only the trailing
       half of the pulse, so the width carries the product of successive codes (SNDR 46 to 63 dB).
     - blocker
     - clk2x is divided into clk and clkq. The RZ window is clkq (T/4 to 3T/4), centred on the
       carrier minimum, and clk and clkq leave the logic through the same buffer cell.
     - ``modulator`` prints ``window_offset_ns``, the offset of the window centre (where the
       units' window and rest gates cross) from the carrier minimum. ``make model-window``
       records the model's SNDR with the window moved by -0.2 to 0.2 ns at tt.
   * - 3
     - Pulses above 80 % duty start before the logic bits and a slow NRZ node have settled.
     - blocker
     - R_s of 1 kohm (tau near 50 ps), NRZ step small, RZ window opening at 2.5 ns after the bits.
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
     - Six-bit trim on a base of 20 half-size units (steps near 3 %), 8-clock counts, start
       code from a 16-entry table of the trim-0 count, at most two verify steps sized from the
       missing count, stop at 50 transitions in 8 clocks.
     - ``modulator`` calibrates from reset and prints ``trim``, ``ready_clocks`` and
       ``cal_mhz``, held by row ``ring_calibrated_mhz`` at every corner. The ``logic`` bench
       sweeps the trim-0 rate from 21 to 47 MHz at trim exponents of 0.80, 0.852 and 0.90.
   * - 6
     - Both sample registers are clear after reset, so the first XOR is the phase itself.
     - serious
     - The DAC holds a 4/3 alternation until both registers hold ring samples, and the
       calibration takes a reference sample on the first clk after run rises.
     - ``modulator`` runs from reset. The ``logic`` bench starts a 46 MHz ring at trim 0 with
       four phases high.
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
     - ``make model-dc`` gives the model's state-corrected means, and a unit test checks the
       correction on a synthetic record. The modulator bench does not compare them yet.
   * - 9
     - DAC flicker noise was left out of the budget.
     - serious
     - Each RZ unit has 90 um2 of sink gate (two 45 um2 halves).
     - ``noise`` prints the DAC's thermal and flicker shares at every corner.
   * - 10
     - The modulator run is close to a 30-minute run limit.
     - serious
     - ``minutes = 60`` on the modulator bench, only the needed nodes saved, and the cost per
       microsecond cut as in B1.
     - The README's results give each bench's run time, and the modulator prints its own.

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
     - A resistor R_z in series with each C_int cancels the lag, with the OTA biased so that its
       unity gain follows 1/(R C). See B3 and B8.
     - Row ``integrator_lag_ns`` on the ``ota`` bench, measured at the comparator inputs.
   * - R2
     - Fast silicon on the lowest supply at -40 C runs the ring fastest, and slow silicon on the
       highest supply at 85 C slowest, and no locked corner has either.
     - serious
     - The trim range must cover both. With wire estimates the old trim 0 ran 47.0 MHz on fast
       silicon at -40 C and 1.08 V, so the trim now has six bits on a lower base.
     - Rows ``ring_fast_low_supply_mhz`` (trim 0, ff, -40 C, 1.08 V) and
       ``ring_slow_high_supply_mhz`` (trim 63, ss, 85 C, 1.32 V) on the ``ring`` bench. A lab
       run of the calibration alone (the modulator bench cut at 950 ns, outside CI, with the
       stop still at 49 transitions) ends at trim 5, 43.35 MHz, ready after 43.8 clocks on
       ff/bcs at -40 C and 1.08 V, and at trim 31, 43.69 MHz, ready after 33.8 clocks on ss/wcs
       at 85 C and 1.32 V. It has not been rerun with the stop at 50.
   * - R3
     - clkq's edges come from the falling edges of clk2x, so the window centre moves by
       (duty - 50 %) x 5 ns. A 45 % clk2x puts it 0.25 ns early.
     - serious
     - A clk2x duty limit and a routed clk-to-clkq skew constraint, together within 0.1 ns.
     - ``flow_clkq_skew_ns`` holds the routed skew, and ``make model-duty`` records the model's
       SNDR at a clk2x duty of 48 to 52 %. The duty limit is listed as ``clk2x-duty``.
   * - R4
     - With bcs resistors at -40 C the carrier current rises while a 1.08 V supply leaves the PMOS
       source least headroom, so the ramp bends near its top and the servo moves the mean.
     - serious
     - A wider charging source and cascode with less overdrive on the cascode gate.
     - Row ``carrier_low_supply_offset_mv`` on the ``carrier`` bench at ff, bcs, -40 C and 1.08 V.

Review of the first build
-------------------------

The first build was read block by block and bench by bench, its short benches were rerun at
slow_hot and the whole modulator was run at tt. A second reading of the revised plan added B7
to B10. Each case below has the change that answers it and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The whole modulator finished only at tt, at about 11 minutes of one core per
       microsecond, and stopped with "timestep too small" at the other corners and in three
       mismatch samples.
     - blocker
     - The ring's phase buffers hold their level with a weak keeper on an inner node (Schmitt
       triggers on the ring nodes stalled the step control at their snap), the DAC lost its
       per-half-cell multiplexers (197 to 105 devices), the bridges ramp like the kit's
       flip-flop (80 and 60 ps), the bench restores the usual truncation tolerance (xtrtol),
       and the co-simulation's time precision is 10 ps so that a rejected step no longer
       reverses Icarus's time.
     - ``modulator`` at every corner and mismatch sample, which prints ``run_minutes``.
   * - B2
     - No block carried wire loads, so every timing figure was optimistic.
     - serious
     - Estimates in each block's own file, 1 fF on every net and 0.2 fF per um on nets that
       cross a block, with route lengths from the floorplan sketch (``doc/floorplan.rst``).
     - Every bench, through the block files.
   * - B3
     - The integrator lagged an ideal one by 0.35 to 1.0 ns, against the 0.1 ns budget of the
       RZ window, and the lag row was computed as 1/(2 pi UGF).
     - serious
     - An rsil resistor R_z in series with each C_int cancels the lag. The lag is measured from
       an RZ pulse at the comparator inputs against the ideal integrator's response.
     - ``ota`` row ``integrator_lag_ns`` at every corner.
   * - B4
     - The comparator lost the 1 ns pulses of 10 and 90 % duty at some corners, and the carrier
       bench left those figures out.
     - serious
     - A folded first stage with the crossing detector kept out of starvation, and a small lead
       from the carrier's slope.
     - ``carrier`` row ``comparator_lost_pulses`` (at most 0) at every corner, with the delay
       spread printed.
   * - B5
     - The tt run's mean codes spanned 1.969 codes against 2.0, a gain error near -1 %.
     - serious
     - The first DAC's charge per code was 0.79 % high and its offset 0.009 codes, from its
       multiplexed window. The new DAC takes both window edges from two inverters after clkq.
       Its steering switches break before they make, because a bit edge that overlapped them
       on one edge and parted them on the other pumped 0.014 code between the virtual grounds.
       A compression of 1.4 % remained, which only a DAC loaded by the integrator shows: the
       virtual grounds lag the currents by their slope over the OTA's unity gain, and every
       window edge moves the half-cells' tails between them. The window is set so that the
       loaded DAC gives I_b x T/2 per code.
     - ``dac`` rows ``dac_dc_error_tt_pct`` and ``dac_dc_error_pct``, now taken from a DAC copy
       that drives the OTA and integrator at -50, 0 and +50 % of full scale, plus the charge of
       toggling bits, and ``modulator``, which prints each level's mean virtual-ground voltage
       and its state-corrected mean.
   * - B6
     - The noise shares did not add up to the row's figure.
     - moderate
     - The shares are compared with the script's own integral of the same spectra, and the
       bench says so.
     - ``noise``
   * - B7
     - R_z adds a pole to the feedback factor that takes about 16 degrees at fast_cold, and the
       ``ota`` bench built its own copy of the network.
     - serious
     - One subcircuit (``integrator``) holds R_in, C_int, R_z and R_s with their wire estimates
       for both the top cell and the benches. A smaller input pair and shorter output devices
       win the phase back.
     - ``ota`` rows at every corner.
   * - B8
     - A fixed R_z follows R C while the lag followed 1/f_u, so no single R_z fit both slow
       corners, and a row with only a maximum passed a lead.
     - serious
     - The OTA's tail copies a beta multiplier on rsil, so the pair's gm follows 1/R and the
       unity gain follows 1/(R C). The row judges the magnitude of the offset.
     - ``ota`` rows ``integrator_lag_ns`` and ``ota_startup_ns`` at every corner.
   * - B9
     - The comparator saw the integrator through 5 kohm and at least 65 fF, another 0.22 to
       0.44 ns late.
     - serious
     - R_s is 1 kohm, with the NRZ units and the input lift scaled up to keep 10 mV per code
       and vcm + 0.11 V.
     - ``ota`` lag row, measured at the comparator inputs.
   * - B10
     - The run-time estimate rested on one short run with two others beside it.
     - serious
     - The cost per microsecond was cut as in B1, and the modulator prints its own run time.
     - CI's printed wall time and each modulator run's ``run_minutes``.
   * - B11
     - ``window_offset_ns`` caught the swap glitch at each clk edge.
     - moderate
     - The window is now measured where the units' window and rest gates (qt and qb) cross,
       which sets both edges of every unit's window.
     - ``modulator``
   * - B12
     - The bias start-up figure holds on fixed mirror loads, and in the converter the OTA's
       start-up moves the bias out of its 1 % band again.
     - moderate
     - The datasheet names the bias alone as its source.
     - ``bias`` and ``ota`` start-up rows.

Review of the calibration
-------------------------

The calibration was changed to step both ways, to step further from trim 44 up and to count
phase edges on both clk edges. It was then reviewed by a reviewer who had no part in it and was
given the requirement, the logic, its description and its testbench. The reviewer worked the
cases below by hand, in the project's logic bench with a delay added on the count's path, in a
bench of 154 rings proportional to their current, and in a behavioural model of the search.
The logic carries the fixes of C1 and C3. C2 is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The unsynchronised phases reach ``tally`` through XOR, count and two adders, while
       ``sample`` takes them directly. An edge that arrives within that path's extra delay
       before a rising clk lands in ``sample`` but not in ``tally`` and is lost for good, and
       an edge inside the adders' delay spread can leave ``tally`` with a mix of two counts.
       With 0.6 ns of extra delay the search settles about 6 % fast. The count on rising clks
       alone had the same path.
     - blocker
     - Count from registered samples only: keep a rising-clk copy of ``middle`` and add the
       phases that moved from it to ``sample`` and from ``sample`` to ``middle``. The window
       then starts half a clock earlier, with 15 ns of settling instead of 20.
     - The logic bench with a delay on the count's path only: 22 failures at 0.3 ns, 105 at
       0.6 ns and 162 at 1.0 ns (4 without), and back to 4 with the fix, in which no
       unsynchronised phase reaches the count. The bench cannot show it otherwise, because its
       phase edges never come near a clock edge and the RTL has no delay.
   * - C2
     - A ring of 15 MHz at trim 0 whose rate is proportional to its current can read a count of
       16, which starts it at trim 50 and 52.5 MHz, above the 50 MHz that the search must not
       pass. The bench's case at 15 MHz reads 17 and passes.
     - moderate
     - Cap the first table entries so that such a ring at the top of its count's range stays
       at or under 49.5 MHz (45, 41, 38, 35, 32 and 30, then the present entries).
     - The reviewer's bench of 154 such rings (52.50 MHz at 15.0 MHz and 52.92 MHz at
       15.1 MHz) and the behavioural sweep, which peaks at 49.2 MHz with the capped table.
   * - C3
     - A step down rounds to the nearest code and no count follows the last step. A ring of
       27.6 MHz at trim 0 whose rate is proportional to its current goes from trim 12 to 13,
       reads 52 where it runs 51.1 transitions, and steps down 2 codes to trim 11 and
       42.86 MHz, under the band.
     - moderate
     - Round a step down toward zero, with one code at least.
     - The reviewer's bench of 154 rings proportional to their current, which with the fixes
       of C1 and C3 ends every ring between 44.0 and 46.4 MHz, and the behavioural sweep.
   * - C4
     - A ring at 47 MHz on trim 0 ends above the band because no code is lower, and a dead
       ring (a count of 0) or one above 50 MHz at trim 0 still raises ready with no flag.
     - minor
     - The drawn ring runs at most 28.2 MHz at trim 0 (``ring_fast_low_supply_mhz``). A flag
       for a failed calibration is not planned.
     - The four 47 MHz cases of the logic bench, listed as misses.
