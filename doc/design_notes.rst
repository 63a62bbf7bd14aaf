Design notes
============

Each entry records a design failure met while the blocks were built, with its cause and the fix.
Figures are from the schematic at the corner named.

Bias
----

NMOS line 5 % low
   The first bias copied I_b into a plain diode-connected NMOS unit. A DAC sink on that line,
   with its drain at 0.33 V, carried 9.51 uA instead of 9.98 uA at tt. The diode runs at
   Vds = Vgs, near 0.6 V, while the sinks sit at 0.3 V, and the output conductance of even a
   10 um device moves the current by 5 %. The diode is now a composite (self-cascoded) pair
   whose wide upper device holds the unit's drain near 0.3 V. The error against an ideal
   0.4 V / R_b is -0.06 % at tt and within 1 % at the corners (``bias`` bench, ``ibn_error_pct``).

PMOS transfer to the NMOS line
   The master source and the four sources feeding the NMOS line sit at different drain
   voltages (0.4 V and about 0.6 V). With 2 um units the mismatch was about 1 %. Both are now
   8 um by 8 um devices, which cuts the channel-length modulation, so the line tracks the master.

Slow start-up
   The first start-up took 929 ns at slow_hot against the 1 us limit. The error amplifier ran
   on 5 uA and slewed the PMOS line, which carries about 10 pF of mirror gates, and the start-up
   pull-up was so weak that the kick came 200 ns late. The amplifier tail is now 20 uA and the
   pull-up is shorter, which gives 283 to 554 ns over the corners.

Loop margin from a false operating point
   The lab run at ss with bcs passives, -40 C and 1.08 V printed no phase margin, and the loop
   gain at 1 kHz read -16 dB, as if the crossover lay outside the sweep. The loop had not
   failed. The bench's open-loop copy closes its loop at DC through a 1 MH inductor, and the
   operating-point solver gave up after gmin and source stepping on a point that is no
   solution (x2 at 0.80 V, sense2 at 0.37 V across the closed break). The ac sweep then ran
   from that point. A nodeset at the working point (x2 and sense2 at VREF) now starts the
   solver, and the bench prints no margin when the two ends of the break differ by more than
   1 mV. At that corner the margin is 64.5 degrees at 8.0 MHz with 40 dB of loop gain, and the
   locked corners give the figures they gave before. Note that the error amplifier's tail sits
   at 50 mV there, below saturation, and the loop gain is 40 dB against 44 to 53 dB at the
   locked corners.

DAC
---

Gain error of the first DAC
   The ``dac`` bench put the first DAC's charge per code 0.79 % above I_b x T at tt, with an
   offset of 0.009 codes at tt and 0.07 codes at slow_hot and slow_cold. Each half-cell reached
   its steering pair through its own multiplexer and two inverters, whose rise and fall delays
   differ, so the window of a unit depended on its bit value (5.036 ns as the charge saw it at
   tt). More charge per code narrows the span of the mean codes, so the DAC explains about half of
   the modulator's -1.5 % span error. The swap glitch of the select lines added 0.13 codes per
   clock at fs/2. Every unit now opens and closes its window on clkq and one shared inverter, for
   both bit values, and the split state rests on two shared lines that swap exchanges. The gain
   error is -0.03 % and the offset 0.0001 codes at tt, and 1e-5 codes land at fs/2.

Sink drains below the bias unit's
   With 1 um clock switches and 2 um data switches the sink drains sat at 0.32 V, and the unit
   current was 0.55 % below I_b at tt and 2.4 % below at slow_hot. The 4.5 um by 10 um unit loses
   about 0.03 % of its current per millivolt under the 0.337 V at which it matches the bias's
   composite diode. Wider switches (2 um clock, 4 um data, 10 um crossbar) hold the drains at
   0.334 to 0.336 V. Wider still loads the virtual grounds: with 8 um data switches, a 21 um
   crossbar and 16 fF on every sink drain the integrator's unity gain in the ``ota`` bench (R_s set
   to 1 kohm) fell from 270 MHz with the first DAC to 235 MHz, against 255 MHz now.

Short window at the slow corners
   A clock switch whose source sits at 0.34 V conducts only once its gate passes about 0.8 V at tt
   and 0.9 V at slow_cold, and the sink's current in the switch gaps is lost. The charge therefore
   sees the width of clkq at that level rather than at half swing, and clkq's edges from
   sg13g2_buf_4 take 100 to 290 ps (10 to 90 %). The charge window is 1.5 % shorter at slow_hot
   than at tt, and with the bias unit's own -0.64 % the DAC's DC error there is 0.56 % of full
   scale against the 0.5 % budget. With an ideal 20 ps clkq the window's spread over the four
   corners falls from 2.6 % to 0.9 %, and with sg13g2_buf_8 driving clkq to 1.6 %.

   The DAC now drives its window gates (qt) through a second inverter after the rest gates' (qb),
   as the carrier drives its switches through two inverters after clk. clkq then carries only
   the first inverter, and the window opens and closes where qt and qb cross. qb's PMOS (4.5 um)
   sets the width: 4 um gave 5.000 ns and 6 um 4.965 ns as the charge saw it at tt. The
   ``dac`` bench's ``dc_error_pct``, with the bit edges, is 0.037 % at tt, 0.059 % at slow_hot,
   0.43 % at slow_cold and 0.026 % at fast_cold (lab runs of the bench).
   The window centre in the modulator moved from 0.111 to 0.085 ns before the carrier
   minimum at tt (short lab run, with 12 um in qb's PMOS), because the carrier's clock also
   passes two inverters. The modulator bench measures the window where qt and qb cross.

Bit-edge charge in the bench
   The first fit of charge against code gave -0.008 codes of offset and 0.007 codes of
   non-linearity. Each rising bit couples charge into ip and in through the gate overlap of the
   data switches (-0.014 codes an edge now). That charge is a first difference of the code and
   leaves the mean code, so the bench takes each code from its last two clocks and prints the edge
   charge on its own (``edge_codes``).

Charge at every bit edge
   The four-corner modulator runs settled 0.03 to 0.06 code low at every level (2.4375, 3.4375
   and 4.4375 at tt), although the mean virtual-ground voltage stayed below 0.12 mV and the
   ``dac`` bench gave an offset of 0.0001 code. The bench takes each code from clocks after its
   bit edge, so it never sees the edges themselves. A bench copy that toggles one bit every
   other clock with the others held shows +0.014 code of charge at every edge, rising or
   falling, so the loop settles low by that charge times its edge rate (about 4.5 edges a
   clock). The sign follows which data switch moves first: the bit reaches xdi one inverter
   ahead of its complement at xdo. Gates that always make before they break give -0.013 code
   an edge, and a complement that arrives with the bit gives -0.005. Data switches of 1 um
   instead of 4 um give 0.0027 code an edge but move the charge per code by -2.6 %, and a
   four times stronger complement inverter gives 0.010. None of these is good enough.

   The cause is a charge pump between the virtual grounds. With the complement one inverter
   late, the switches overlap when the bit rises and part when it falls. A switch that opens
   while the data node floats sends all of its channel charge to its own virtual ground, but
   one that closes while the other is still on draws half of it through the data node from the
   far side, so each pair of edges moves about one channel charge (7 fF of gate at 0.45 V of
   overdrive, near 3 fC or 0.014 code) from one virtual ground to the other. The fix is a
   break-before-make driver in each unit: two inverters with a weak PMOS (0.3/0.6 um) close
   each switch late and open it fast, so both switches always move with the data node
   floating and each returns its charge where it took it. The toggling bench copy then gives
   0.0001 code an edge at tt, slow_cold and fast_cold, and the modulator at tt settles at
   2.5, 3.4844 and 4.5 (0.39 %, lab run of the modulator bench), and at 0.39 % at the three
   other corners. The ``dac`` bench now toggles d0 for 32 edges after its code sweep and adds
   the edge charge, at seven edges a clock, to its ``dc_error_pct``. It toggles between codes
   3 and 4: between 6 and 7 the integrated charge is large, and the solver's relative error
   (reltol 1e-4) gave up to 3.6e-4 code an edge, which moved with unrelated sizes.

Compression in the loop
   With the DAC's window gates behind the second inverter, the eight modulator runs of CI put
   -50 % of full scale at 2.5156 and +50 % at 4.4707 on average, a span of 1.955 codes against
   2, and the typical DC row missed by two counts in 64 (0.78 %). The ``dac`` bench, with its
   virtual grounds held at 0.35 V by ideal sources, gave a gain error of -0.06 % at tt, so the
   loop saw something that the bench did not.

   A lab copy of the top cell with 0 V sources in the DAC's leads shows it: over the -50 %
   window the DAC drew 3 fC a clock more than the input delivered, with the window's charge per
   code on target (100.2 fC against 99.8 fC). A DAC copy that drives the OTA and integrator
   network from a fixed input, with alternating codes whose mean matches it, gives the same
   excess without the comparator, ring or logic: -2.9 fC a clock at -50 %, +3.2 fC at +50 % and
   0.2 fC at 0, at tt. The virtual grounds lag the currents by their slope over the OTA's unity
   gain, 8 mV across them in a code-2 window at -50 % and 4 mV the other way between windows,
   and every window edge moves the half-cells' tails between them. The excess follows the
   input level, so it is a gain error of 1.4 % that only a loaded DAC shows. Slower or faster
   window gates hardly change it (a 5 pF load on each virtual ground cut it to 1.9 fC), but
   the charge per code can be set to meet it. With both window inverters strong (12 um PMOS)
   the DAC alone gives 1.38 % less charge per code, and loaded it leaves 0.0015 code at -50 %
   and -0.0019 at +50 % of full scale. With 14 um in qb's PMOS it leaves 0.0002 and -0.0004
   code at tt (``dc_error_pct`` 0.013 %), and 0.147 %, 0.165 % and 0.041 % at slow_hot,
   slow_cold and fast_cold (lab runs of the ``dac`` bench). The ``dac`` bench now carries this loaded copy, and its ``dc_error_pct`` is the
   loaded error at -50, 0 and +50 % of full scale plus the bit edges. The ideal-ground figures
   stay in its log (``gain_error_pct``, ``static_error_pct``).

   In lab runs of the modulator at tt with reset released at 0.4 us, the state-corrected
   means were 2.5073, 3.4905 and 4.4793 with the slow window gate (span 1.972) and 2.4939,
   3.4903 and 4.4909 with two strong inverters (span 1.997). The raw means of the second run,
   2.5, 3.46875 and 4.5, still miss the typical row at the 0 % level, where the integrator
   ends 99 mV lower than it starts (1.38 codes of the two counts).

Reset moved the clock by half a period
   After rst_n began to clear the divider, clk first rose at the first clk2x edge after the
   release, 405 ns, and every clock edge lay 5 ns off the modulator bench's windows, which then
   sampled the bits while they moved. The bench now releases reset at 397.5 ns, so that clk
   rises at 0.4 us and every clock edge falls on a multiple of 10 ns.

Strongest clock buffer
   Driving clk and clkq with sg13g2_buf_8 instead of sg13g2_buf_4 moved the DAC's share of the
   DC error from 0.56 to 0.20 % of full scale at slow_hot, but from 0.012 to 0.24 % at tt,
   because the sink-drain capacitors set the charge per code for the edges of the smaller
   buffer. The tt row is the tighter one (0.05 %), so both clocks keep sg13g2_buf_4 and the
   slow_hot figure stays open.

Logic and co-simulation
-----------------------

Calibration stop at the band's edge
   With the stop at 49 transitions in 8 clocks (43.75 MHz), the modulator at slow_cold
   calibrated to 42.90 MHz against the band's 42.9 MHz floor. A count of 49 can come from any
   rate between 42.9 and 44.6 MHz, because the 8-clock window catches one transition more or
   less, and an Icarus run of the logic against a ring whose rate follows units to the power
   0.852 stopped at 42.33 to 42.89 MHz for trim-0 rates of 15, 19 and 35 MHz. The stop is now
   at 50 (44.6 MHz), and the same runs end between 43.08 and 46.0 MHz for trim-0 rates of
   15 to 46 MHz, ready within 44 clocks. With the stop at 50 and the divider reset, the
   modulator bench cut short after the calibration (lab runner with the kit's corners crossed)
   calibrated to 44.68 MHz at ff with bcs passives, -40 C and 1.08 V, and to 43.66 MHz at ss
   with wcs passives, 85 C and 1.32 V, ready after 33 and 43 clocks.

Calibration short of the band with the drawn ring
   The drawn ring at slow_hot runs 15.5 MHz at trim 0 and 46.0 MHz at trim 63, about the
   trim units to the power 0.77, against 0.852 on the schematic. Its trim-0 count of 17 fell
   below the start table, which began at 24 and so started it at trim 24, and two steps sized
   for 0.852 ended at trim 53 and 42.45 MHz (one modulator run). The table now starts at a
   count of 16, with the same rule for every entry, and the logic bench runs rings of 15 to
   20 MHz at trim 0 with the powers 0.77 and 0.852, which end between 44.08 and 44.98 MHz.
   The modulator with the drawn ring then calibrated to 44.85, 42.89, 44.58 and 45.41 MHz at
   tt, slow_hot, slow_cold and fast_cold (signoff sim). At slow_hot its two steps still stop
   at trim 55, 0.01 MHz under the band, because they are sized for the power 0.852. The steps
   are now rounded to the nearest code instead of down, which raised the logic bench's lowest
   calibrated rate from 43.17 to 43.89 MHz, but the drawn ring at slow_hot still ends at trim 55
   and 42.87 MHz (lab run of the modulator bench's first 0.9 us: count 18, start code 41, steps
   to 52 and 55, a count of 48 left). A third step does not fit the 48 clocks, and aiming the
   last step at 51 transitions takes rings that follow the units to the power 0.852 above
   46.9 MHz in a behavioural sweep of the search. A step up from trim 44 or more is now a
   third larger (4/128 in place of 3/128, for the power 0.64), which the same sweep shows
   safe for rings that follow the units to 0.77 to 0.95 and brings rings that bend over at
   trim 40 into the band. The logic bench's rings that bend over (cases 99 to 104) end at
   43.64 to 44.32 MHz, where two of them ended at 42.78 and 42.83 MHz before. The modulator at
   slow_hot then calibrated to 43.84 MHz at trim 57, ready after 47 clocks (``signoff sim`` of
   the modulator bench, and the CI run of 3316426), and to 44.94 MHz at trim 61 once the count
   read registered samples only (CI run of 1e1615b).

Calibration overshoot with no way back
   In mismatch sample 1 at tt the calibration ended at 49.49 MHz (trim 42), above the band,
   because the search only stepped up and stopped at any count of 50 or more. The search now
   stops only at 50 or 51, which lie in the band at any sampling phase, and a count over 51
   steps down. Each count is registered for a clock before the step is taken from it, which
   costs four clocks (ready within 48) and keeps the step's arithmetic off the count's path.
   The logic bench's rings whose rate is proportional to their current (cases 105 to 112)
   overshoot the band from the start table, and six of them ended at 48.0 to 48.8 MHz before.

Count misses short low phases
   With the downward step in place, mismatch sample 1 at tt still calibrated to 48.19 MHz,
   ready after 25 clocks, so its count had read 50 or 51 at a ring rate that gives 54. A lab
   run of the modulator bench's first 0.7 us with that sample showed each phase high for 11
   to 12 ns and low for 8.5 to 10 ns at 48.3 MHz (12.6 and 10.7 ns at tt without mismatch), so
   a low phase that fell and rose between two rising clks went uncounted, four transitions in
   eight clocks. The phases are now also sampled at the falling clk, and the count adds the
   phases that moved in each half clock. The logic bench's rings whose phases fall 1.5 ns late
   (cases 113 to 120) end in the band, where four of them ended above it with the count on
   rising clks alone. The half-clock path from the falling-clk sample to the tally leaves
   0.63 ns of setup slack at the slow corner (flow bench). In the CI run of 3316426 the four
   mismatch samples at tt calibrated to 43.72, 44.05, 44.64 and 44.80 MHz, and in that of
   1e1615b to 43.59, 44.34, 44.89 and 45.10 MHz.

Count read the unsynchronised phases
   The count added the phases that moved from the falling-clk sample to the phase inputs
   themselves, through XOR, count and two adders, while ``sample`` took the inputs directly,
   as the first count on rising clks alone had done. An edge that came within the adders'
   extra delay before a rising clk reached ``sample`` but not ``tally`` and was lost, so the
   search settled about 6 % fast with 0.6 ns of delay (review of the calibration, C1). No
   simulation showed it, because the RTL has no delay. The count now compares registered
   samples only (``middle_held``, ``sample`` and ``middle``), half a clock later.

Delayed phases froze in the ring model
   The ring model's falling-edge delay, first written as one delayed assignment of the
   seven-bit phase vector, froze the phases of a ring above 48 MHz, because every bit's change
   restarted the delay of the whole vector and transitions came every 1.47 ns against a 1.5 ns
   delay. Each phase now has its own delayed assignment.

Last step down under the band
   A step down was rounded to the nearest code like a step up, and no count follows the last
   step, so a ring that read 52 at 51.1 transitions stepped down two codes to 42.86 MHz
   (review of the calibration, C3). A step down is now rounded toward zero, one code at least.

Bit order of d_cosim
   The first top cell listed the co-simulated vectors least significant bit first, so clk2x
   reached ph[6] and the divider never toggled. ngspice's d_cosim maps the first node of a
   list to the most significant bit of the Verilog vector. The top cell now lists every vector
   from its most significant bit.

DAC pattern during reset
   With swap held in reset and clkq running, the DAC rested at code 3 in every clock instead of
   alternating 4 and 3, so the integrator would ramp for the whole reset. swap was then left to
   toggle freely like the clock divider. Both are cleared by rst_n again (see Unknown clocks in
   the gate netlist), but clkq now stays low in reset as well, so the RZ units rest in their
   split state and put no charge on the integrator.

clkq window at the routed logic's ports
   In the first routed logic the clk port was driven by the divider register, which also feeds
   the divided clock's tree and its own next state. At the slow corner clk left its port about
   0.29 ns later than clkq left its own, against the 0.1 ns budget. The clk port now has its
   own copy of the divider, a kit flip-flop that synthesis cannot merge away, so both ports
   leave a register that drives nothing else. That left 0.141 ns at slow with a 5 % derate,
   because the window compares each clkq edge with both clk edges and the registers' outputs
   rise slower than they fall. buf_8 drivers on both ports gave 0.120 ns. The drivers are now
   chosen by hand after the tree (buf_1 on clk, buf_2 on clkq), and the routed logic gives
   0.082 ns at slow and 0.036 ns at fast.

Forwarded clock in the repair session
   With the slow and fast corners loaded together, the repair after the clock tree reported the
   clkq window failing both ways at once (setup slack -0.38 ns, hold slack -0.60 ns), because
   the forwarded clock's latency mixes the two corners. The repair could not mend it and would have added delay to clkq. The
   SDC now creates the forwarded clock only with one corner loaded, and the flow script judges
   the window in its own session at each corner.

Density markers of the block
   KLayout's DRC on the routed logic reported the global density rules of a chip (Activ,
   GatPoly and Metal1 to Metal5 density, and their coverage in 800 um windows), 11 or 12
   markers and no spacing or width marker. The flow's metal fill removed four of the fifteen
   markers. The stock flow places no Activ or GatPoly fill, and the kit's KLayout filler fills
   only inside an EdgeSeal frame and added no shape. A first fill of the block's own fell short
   in two ways. The rows, filled with fill cells, leave no room for Activ filler between their
   wells and taps, so Activ filler in the margin around the core took Activ only to 36.6 %,
   against a floor of 35 %. And the flow's metal fill keeps 1.2 um between its shapes, too
   little for another shape, so squares added between them took Metal2 only to 34 %. The rows
   now take decap cells before fill cells (Activ 21.6 to 28.4 %, GatPoly 13.4 to 18.7 %), and
   ``scripts/block_fill.py`` fills the block between the flow's finish and its DRC, redrawing
   the flow's Metal1 to Metal5 filler at the rules' 0.42 um spacing (``doc/logic_flow.rst``).
   The DRC now gives no marker.

Stepped trim wrapped past 127
   With the steps rounded to the nearest code, the seven-bit sum of trim and step passed 127
   for a ring that had almost stopped at a trim of 50 or more (a count of 2 at trim 50, or 13 at
   trim 60), and the trim then wrapped to a low code instead of saturating at 63. Found by
   reading the RTL, not by a failing case. The sum now has eight bits, and the logic bench gives
   the same 99 results.

Flow bench stopped at its limit
   In the CI run of 3ce8f50 the detailed route took 17.5 minutes beside the eight modulator
   runs, and signoff stopped the flow bench at its 20-minute limit, so the four flow rows had no
   value. The bench now has 45 minutes. Run alone, the flow takes 14 to 17 minutes.

Unknown clocks in the gate netlist
   The reset test of the gate netlist found ``dac[3]``, clk, clkq and swap unknown after the
   release, and the logic never left reset. The divider, its copies and swap had no reset and
   took their first value from ``initial`` blocks, which synthesis drops, so the divided clock
   stayed unknown and nothing behind it was clocked. rst_n now clears them, the ``initial``
   blocks are gone, and the test finds no unknown bit. The clocks now stand still in reset, so
   the carrier does not ramp and its level servo starts at the release. Lab runs of the bias
   and the carrier alone, with clk held low until 405 ns, put the carrier's mean within 0.2 mV
   of its final value from 0.9 us on at tt, slow_hot and slow_cold, and from 1.0 us on at
   fast_cold (0.6 us with a free-running clock), before the modulator's first window at
   1.06 us. The modulator bench has not been run with this reset.

Ring above the band at trim 0
   In the logic bench a ring that runs at 47 MHz on trim 0 ends at 46.99 MHz, above the
   42.9 to 46.9 MHz band, because the trim only raises the rate and the calibration cannot
   slow the ring. There is no fix in the logic. The ring must stay under 46.9 MHz at trim 0 at
   every corner, and the four 47 MHz cases stay in the bench as misses.

Ring
----

Frozen stage creeps on
   With the gating switch at the source of the starving device, as first planned, a stopped
   stage output crept on by up to 0.27 V (about 0.2 code), because the starving device's gate
   capacitance stays on the switched node and keeps conducting. The phase advance per clock at
   30 % duty then varied by about 0.12 code with the stop position. The switch now sits between
   the starving device and the inverter.

Balanced start
   With the ring stopped, every stage settled to the same voltage, and the ring started very
   slowly from that balanced point. A weak minimum-size NMOS, off, leaks the first stage's node
   toward vss, so the ring always starts from a definite state. The stopped ring has no DC path
   at its inner nodes, so a ring bench without a supply ramp needs ``rshunt``.

Rate against trim units
   The rate does not scale in proportion to the starving current: the ratio of trim 15 to
   trim 0 is 1.76 to 1.93 over the corners, not 29/14 = 2.07. The calibration's start table
   must be built from measured rates.

Trim range misses fast silicon
   With the wire estimates in place, a sweep of the free-running rate against trim (ring alone,
   run high) gave 47.0 MHz at trim 0 on ff, bcs, -40 C and 1.08 V, above the 46.9 MHz band, so
   no code could calibrate that ring. The step at trim 0 was also 6 %, too coarse for a band
   that is 9 % wide when an 8-clock count is uncertain by one transition. The trim unit is now
   half as large (a 38-finger diode), the base is 20 units and the trim has six bits. The same
   sweep gives a rate proportional to the units to the power 0.852 at tt (33.0 MHz at 14 old
   units, 55.9 MHz at 26), which the calibration's start table uses.

Phase buffer stalls the solver
   Whole-modulator runs that stopped with "timestep too small" (slow_cold at 0.297 us without
   wire estimates, tt at 0.144 us with them, and slow_cold at 0.916 us with the new DAC and
   comparator) each ended with one stage's phase buffer, a Schmitt trigger, in its snap, while
   the logic's inputs were steady. Feedback devices 0.5 um long passed the tt point but not
   the last one. The buffer then became two plain inverters, and every corner ran to the end,
   but without hysteresis.

Extra phase edges
   With plain inverters as phase buffers, the ring bench at fast_cold found 8 phase-output
   edges against a ring advance of 6.29 codes at 10 % duty and gave no INL. A stage stopped in
   mid-transition held its node within a few millivolts of the buffer's threshold (0.68 V at fast_cold). At
   each stop and start the gating switches' charge pushes the node that is finishing its
   transition onward (38 mV in one stop at slow_hot), and that step reaches the node in
   transition through the next inverter's gate capacitance and moves it back by 8 to 26 mV.
   Between the kicks the node crept by about 0.5 mV/ns at fast_cold. The plain buffer amplified
   all of this, so its output sat between the rails for 9 ns and crossed half supply three
   times.

   The phase buffer is now its own subcircuit, ``ring_buffer``. An inverter with 0.5 um input
   devices drives the output inverter, and a weak keeper from the output holds the inner node.
   The keeper opens a window of 0.19 to 0.33 V around the input threshold over the corners, far
   wider than the kicks. Its 2 um and 6 um devices bound the feedback current, and it acts on
   the inner node rather than on the ring node, so the switch-over is a ramp that the solver
   follows. Every phase output now changes once per transition at every corner and at ff with
   wcs passives on 1.32 V and 85 C, and the modulator at fast_cold runs to the end (26.4
   minutes).

Error at each stop
   The INL still misses at slow_hot (0.82 %). Each stop and start moves the ring's phase by an
   amount that depends on where in a transition the ring stops. A testbench copy that stops the
   running ring for 5 ns at 14 points spread over a transition gives a spread of 0.066 code
   peak to peak at slow_hot, and 0.051 code with the plain buffer. Stops of 1 ns give 0.052
   code and stops of 9 ns 0.070 code, so most of it comes at the stop and the start and the
   rest from creep. At every start the nodes in transition jump by 20 to 25 mV within 0.1 ns of
   the switches closing, a rising node onward and a falling node back. During a stop the
   starving devices charge mp and mn to the rails while dp and dn settle toward the ring node
   through the part-on inverter devices, so the jump depends on how far each transition has
   gone. The spread fell only to 0.042 code with 2 fF more on dp and dn, and stayed between
   0.055 and 0.068 code with gating switches of half the width, with half-width dummy switches
   on dp and dn, with 4 fF more on mp and mn and with a gate driven by sg13g2_buf_8.

   A duty whose advance per clock is close to a whole number of codes stops at the same point
   in every clock, so its error does not average out over the record. At slow_hot the 20 % and
   40 % records lie 0.023 code below and 0.033 code above the best-fit line. The figure at any
   corner therefore depends on where the records' stops fall, and a change of rate can move it
   either way. The same bench at slow_hot gives 0.16 % at trim 18 and 0.48 % at trim 22. A
   stage that holds its switched nodes through a stop is the likely mend, and it is not built
   yet.

Trim runs too short for slow silicon
   With the lower trim base, the ring at trim 0 runs near 16 MHz at slow_hot, and the ring
   bench's 140 ns trim runs ended before the third rising edge of ph0. The measure failed and
   voided the whole run at slow_hot in CI. The trim runs were made 300 ns long, but run still
   fell at 89 ns, so a late edge was timed across the gated bursts. At tt and 1.32 V the third
   rising edge at trim 0 came at 126 ns and the bench printed 13.2 MHz for a ring running near
   23 MHz. The trim runs now move the bursts out of their 300 ns, so run stays high for all of
   it.

Drawn ring runs at half its rate
   The first drawn ring, with every device terminal strapped to its own track in a routing
   channel, ran at 11.4 MHz at trim 0 at tt after extraction against 24.6 MHz on the
   schematic. Each ring node carried 16 to 24 fF of wiring against the 1 fF estimate, much of
   it coupling to the stage's own input strap and to the gated nodes beside it, and the gated
   nodes between the starving devices and the inverters carried 5 to 7 fF each. Each device's
   contact beside its gate strap now takes the quiet side, the straps and tracks are 0.2 um
   wide, and the series devices of each stage join on Metal1 bridges outside the channel. The
   ring nodes now carry 9 to 13 fF, the gated nodes about 1 fF, and the ring runs 18.0 MHz at
   trim 0 at tt (``ring_start`` bench, extracted).

Unequal ring nodes bend the phase
   With the greedy channel the ring nodes' wiring ranged from 7.1 to 12.0 fF, because the
   folded stage order gives links of one and two stage pitches and each node's neighbours
   differed. The stage delays at tt spread from 1.87 to 2.47 ns and the ``ring`` bench's INL
   was 2.3 % (extracted) against 0.34 % on the schematic. The ring nodes now run on three
   tracks of their own between supply tracks, and every node's track is
   stretched toward the longest one's length.

Enable edges kick the ring
   With the ring nodes on their own tracks but beside en and enb, and pl beside en along the
   stage row, the ``ring`` bench at tt found 5 phase-output edges against 2.9 codes of ring
   advance at 10 % duty, because each gate edge kicked a stopped node through its buffer's
   threshold. The coupling from en into pl (9 fF against about 270 fF on the line) also moved
   the starving current at each gate edge. The ring node tracks now lie between supply tracks,
   and the bias lines never run beside an enable net (0.7 fF from en into pl).

Slow enable edges at short gaps
   With the ``ring`` bench's free run at 200 ns, the drawn ring's INL at tt was 0.76 % against
   0.25 % on the schematic, and the phase per clock grew at the ends of the duty range (0.47
   code from 80 to 90 % against 0.42 in the middle). en and enb ran on neighbouring tracks
   along the whole stage row, 12 fF apart, so each doubled the other's load behind the
   minimum-size drivers, and the ring did not stop cleanly in a 1 ns gap. en and enb now never
   take neighbouring tracks (4.6 fF between them).

Free run shorter than a cycle
   The ``ring`` bench's 90 ns free run held less than one cycle of the drawn ring on slow
   silicon at 85 C, so the phase script gave no INL there. The free run now lasts 200 ns. On
   the schematic at tt this moves the INL from 0.34 % to 0.25 %.

Drawn ring too slow for the band
   The drawn ring's nodes carry 11 to 13 fF of wiring, and trim 63 reaches only 36.5 MHz at
   slow_hot and 40.0 MHz at slow_cold (``ring`` bench, extracted), below the calibrated band's
   42.9 MHz. A 26-finger trim diode instead of 38 fingers raised the trim current 1.46 times,
   but a lab run of the calibration with that drawn ring still ended at 37.1 MHz at slow_hot
   (trim 62) and 42.3 MHz at tt, so the stage's own wiring, not its current, sets the rate
   there. The trim diode keeps its 38 fingers. Each stage is now drawn as a narrow column
   whose ring node stays within the stage on Metal1 and Metal2, the links span two pitches of
   7.2 um, and the nodes first carried 4.4 to 5.3 fF. Trim 63 then reached 50.8 MHz at
   slow_hot (``ring`` bench, extracted), and the models configuration simulates the drawn
   ring.

Trim runs read a gated ring
   The ``ring`` bench's trim runs kept the gate bursts, which start 90 ns into each run. The
   drawn ring at trim 0 had not made three periods by then, so the bursts stretched the
   measured period and the bench printed 4.3 MHz at tt. The trim runs now hold run high for
   their whole 400 ns.

Metal1 notch at the gate wire
   The gate wire first left each device at its contact's height, 0.145 um from the source and
   drain metal of the 0.15 um leak device, and a step of 0.3 um left a 0.14 um notch beside
   the contact. It now steps 0.4 um away before it turns.

Enable lines behind minimum drivers
   With the compact stage the ``ring`` bench gave an INL of 0.73 % on tt silicon at 27 C and
   1.08 V (lab run of signoff's deck, extracted) against 0.18 % on the schematic in the same
   run. en and enb carried 19 and 25 fF of wiring, about five times their switch gates, behind
   drivers of 1 um and 0.5 um. The same run with every capacitance on en and enb removed from
   the netlist gave 0.34 %. The enable drivers are now three times as wide.

Enable edges kick the bias lines
   With the wider drivers the same lab runs at 1.08 V gave 0.40 % on tt silicon but 0.58 % on
   ff silicon at -40 C, and the phase bent against duty with a quadratic term of -0.24 code
   over the duty range (none on the schematic). Each enable drop crossed its side's bias line
   on the way to its own line, 0.09 fF a crossing, and each stage's bias gate sat beside its
   enable gate: 0.85 fF from en into nl and 1.38 fF from enb into pl. Every start edge pushed
   both lines toward more current and every stop edge pushed them back, and since the lines
   settle slowly, the current while the ring ran grew with the gap before it. Each bias line
   now runs on Metal4 above its supply line, which shields the crossings, and a supply shield
   stands between the two gate columns of every stage. 0.36 and 0.56 fF remain, mostly in the
   trim control band, and on ff silicon at -40 C and 1.08 V the quadratic term is -0.05 code
   and the INL 0.43 %.

Two shields load the middle link
   With a vss and a vdd shield between the three links, the middle link carried 6.5 fF and
   the outer two 5.5 fF, since only the middle one had a shield on both sides. Every link now
   runs between two shields, and the seven nodes carry 6.78 to 6.94 fF.

Calibration short of the band with the drawn ring
   A modulator run at slow_hot with the drawn ring calibrated to 42.45 MHz at trim 53, under
   the band's 42.9 MHz. A lab sweep of the drawn ring's free-running rate at slow_hot gives
   15.53, 25.78, 34.07, 37.60 and 40.80 MHz at trims 0, 16, 32, 40 and 48, and 42.87 MHz at
   trim 55, so the rate follows the trim units to the power 0.89 at the bottom of the range,
   0.65 from trim 40 to 48 and about 0.5 from 48 to 55, while the calibration assumes 0.852.
   The ring's rate stops following its current at the top of the trim range there. A lab
   sweep of the schematic ring at slow_hot gives the power 0.60 from trim 40 to 63, 0.66 with
   the starving devices or the gating switches twice as wide, and 0.73 with both, so the
   stage's own delay holds the rate back and a wider stage would not restore 0.852. The
   calibration now takes larger steps from trim 44 up (Logic).

OTA
---

Tail out of saturation at slow_cold
   The first tail ran from ibp units, which keep only 0.25 V at slow_cold. It left saturation,
   a positive common-mode path (output, C_int, input common mode, tail) opened, and the CMFB
   margin fell to about 31 degrees. The tail now runs from a low-overdrive local PMOS line fed
   by two ibp units.

DAC charge lost through R_in
   An earlier note here blamed the modulator's gain error on RZ charge that flows through R_in
   while the virtual ground moves during each pulse. That was wrong. In a linear loop the DC
   transfer follows only the mean virtual-ground voltage, and the modulator bench prints it
   (``vg_m50_uv`` and its twins: 64, 45 and 105 uV at tt, about 0.001 code). The gain error
   came from the first DAC's charge per code, which the ``dac`` bench measures.

Lag of one loop time constant
   The first integrator followed an ideal one 0.35 to 1.0 ns late over the corners, against the
   0.1 ns budget of the RZ window, and the ``ota`` bench printed the lag as 1/(2 pi UGF), which no
   cancellation could change. An rsil resistor R_z in series with each C_int now cancels the lag,
   and the lag is measured from an RZ pulse at the comparator inputs. A fixed R_z follows R C of
   the kit while the lag followed the unity gain, which the V-to-I bias set through VREF / R_b,
   so one R_z could not fit both slow corners. The tail now copies a beta multiplier on rsil
   whose PMOS run at the input pair's L and current density, so the pair's gm follows 1/R and
   the unity gain follows 1/(R C). With R_z at 302 ohm the offset at the comparator inputs is
   -0.005 to +0.022 ns over the corners.

Phase margin taken by R_z
   R_z and the capacitance of the virtual ground add a pole to the feedback factor, which cost
   9 degrees at fast_cold (66 to 57). Nearly twice the output stage's current and width won back only
   1.7 degrees, because the feedback factor, not the output pole, took the phase (15 degrees
   near the 330 MHz crossover, against 8 degrees for the OTA itself). The input pair now holds
   100 um2 instead of 140 um2, which lightens the virtual ground, and the output devices are
   0.35 um long, which lightens the first stage's output. The margin at fast_cold is 68 degrees.
   The smaller pair raises the OTA's noise share from 10.7 to 12.2 uV at tt (15.0 uV at
   slow_hot).

Modulator run
-------------

Timestep too small
   The transistor run of the whole modulator stopped with ngspice's "timestep too small" at a
   time that moved with every change of tolerance or circuit (0.24 to 1.77 us). The dumps of
   the last accepted points showed regenerative stages in mid-transition, first the comparator's
   output stage and then, in every later case, one of the ring's Schmitt-trigger phase buffers
   (see Ring). With plain phase buffers and the comparator's crossing detector kept out of
   starvation, all four corners ran to the end.

Truncation tolerance with XSPICE devices
   ngspice lowers trtol from 7 to 1 whenever a deck holds XSPICE devices, which here are only
   the bridges and the co-simulated logic. With xtrtol = 7 the first 0.7 us of the modulator
   bench takes 13,218 time points at tt instead of 28,616, and 11,815 at slow_cold instead of
   25,770. The bench sets it.

Time reversal in the co-simulation
   With the larger steps, ngspice now and then rejects a step after Icarus has already advanced
   by 2 to 3 ps, and the shim prints "Error: time reversal" (four times in 0.7 us at tt), which
   voids the run. The shim tolerates a reversal of one tick of the simulation's time precision,
   so the co-simulation wrapper's precision is 10 ps instead of 1 ps. The logic has no delays of
   its own, and clk and clkq are quantised alike. The first 0.3 us at tt then runs with no
   reversal.

Bridge edges
   The dac_bridge outputs first switched in 10 ps, faster than any kit cell, and every such
   edge forced small steps on every net that it reached. The kit's flip-flop (sg13g2_dfrbp_1)
   driving a buffer input gives 64 ps rise and 48 ps fall from 10 to 90 % at tt, so the bridges
   now ramp over 80 ps and 60 ps.

Run time
   The first build ran at about 11 minutes of one core per microsecond at tt, and beside seven
   other runs at over 21. With xtrtol, the slower bridge edges and the smaller DAC, the 3.3 us
   bench took 22 to 27 minutes at each corner and mismatch sample in a CI run with eight runs
   at a time on eight cores (66,515 time points at tt, 20,000 a microsecond). That leaves more
   than half of the 60-minute budget free for the calibration's growth and the model fit.

Carrier and comparator
----------------------

Bent ramps
   Early carriers with the switches at tri bent the ramps by 20 % or more, and any resistor
   into tri bent them too. The switches now steer the source and sink currents at their drains
   behind fixed-gate cascodes, and the level servo senses tri with a pair directly.

Slow comparator
   The first comparator took 0.5 to 1.35 ns over the corners and lost the 1 ns pulses of
   10 % and 90 % duty at tt and slow_hot. Its diode-loaded input stage had a gain near 0.4,
   its mirror-image output branches swung from rail to rail, and the crossing detector after
   them ran from a starved tail. The input pairs now fold their currents into two nodes held
   about 0.1 V under vdd, the branches push 1.5 times what they pull, the detector has a
   32 uA tail, and a 54 fF capacitor feeds the carrier's slope into the summing node, which
   brings the pulse edges about 0.25 ns earlier. The ``carrier`` bench gives the delays and
   ``lost_pulses``, which must be 0 at every corner.

Lost pulses at 90 % duty
   The diode loads held the pair drains 0.55 to 0.65 V under vdd. At the top of the carrier
   (1.1 V at fast_cold, 0.78 V at slow_hot) the carrier-side device then had no drain-source
   voltage left and the 90 % pulses were lost. The folded input stage keeps the drains near
   vdd at every corner.

Detector starved at a crossing
   Nothing set the common mode of the two output branches, because each one pushes and pulls
   equal currents. At slow_hot the branches crossed near 0.45 V, the detector's tail sat at
   10 mV, and the detector output and the first inverter's gate were driven by almost
   nothing while they moved through mid-supply. The stalled modulator runs stopped with this
   output stage in mid-transition. The branches now push more than they pull, so they cross
   well above the detector's threshold and its tail keeps its current, and every net of the
   block carries at least 1 fF of wire estimate. The ``carrier`` bench runs at every corner
   both with the project's options and with the modulator bench's ``reltol=1e-3``.

Reference rippled by the phase-lead capacitor
   The phase-lead capacitor's twin first went from the summing node to the level reference, which
   then carried 24 to 41 mV of ripple at the pulse edges and moved the threshold with the duty
   cycle. The twin now goes to vss and the reference has 300 fF instead of 150 fF.

Carrier mean at the lowest supply
   At ff, bcs, -40 C and 1.08 V the carrier must swing 0.7 to 0.8 V around vcm + 0.11 V, and
   the charging cascode left saturation 0.23 V under vdd, so the top of the ramp bent and the
   mean sat 90 mV above vcm. The source and cascode are now three times wider and the cascode
   gate has a third of the overdrive, so the ramp stays straight to about 0.12 V under vdd.
   The better-saturated source then needed more sink current at slow_hot than the trim could
   give, so the fixed sink has half a unit more. The mean at that corner still falls by about
   2 mV for every 10 fF taken off C_tri, because the top of the ramp is clipped, so C_tri is
   159 fF and the carrier is 0.49 V pp at tt. The mean is then 102 mV above vcm there.

Level reference on followers
   Both blocks first made vcm + 0.11 V from a pair of source followers whose currents came from
   one PMOS unit and a two-unit NMOS sink. The two mirrors sit at different drain voltages, so
   the followers' currents parted at the crossed corners, and the comparator's reference moved
   from -19.5 mV (ff with wcs passives, 85 C, 1.32 V) to +11.7 mV (ss with bcs passives, -40 C,
   1.08 V) against its aim. At ff with wcs passives on 1.32 V the carrier swings only 0.40 V pp,
   so a reference 19 mV low shortened every pulse by about 0.5 ns and all five 10 % pulses were
   lost. The same error put the carrier's own reference 11.5 mV low there. Each block now lifts
   its own mid-supply divider (two 42 kohm rsil resistors) by one ibp unit. The lift is
   I_u R/2, a ratio of rsil resistors like I_b itself, and an operating-point run of both
   blocks with the bias puts the reference within 2 mV of its aim at the four locked corners
   and at the four crossings. The vcm port of both blocks is now unused. Each divider draws
   14 uA at tt and holds about 3,100 um2 of rsil, so the carrier and comparator need more room
   than the floorplan sketch gives them.

Servo margin on fast silicon at 85 C
   At ff with wcs passives, 85 C and 1.32 V the level servo's margin was 41.6 degrees, and with
   the new reference still 41.8 degrees. The trim device xtr sets the loop zero together with
   C_i, so a larger C_i lowers the zero. C_i is now 1.44 pF instead of 1 pF, which
   gives 55.0 degrees at that crossing and 59.9 to 65.5 degrees at the locked corners (48.7 to
   54.7 before). The carrier's mean there is 104.6 mV above vcm. The servo itself still leaves
   the mean 12 mV under its reference at fast_cold and 10 mV over it at slow_cold, and the row
   on fast silicon at -40 C and 1.08 V gives 101.5 mV against its 100 mV minimum.

Lost 10 % pulses at ss with bcs passives
   At ss with bcs passives, -40 C and 1.08 V the carrier swings 0.64 V pp, from 0.34 V to
   0.97 V, so the 10 % crossing lies near 0.40 V while vp sits at 0.52 V. The sources of the vp
   pair then fall to 20 to 40 mV, its tails leave saturation, and the comparator no longer sees
   the carrier. All five 10 % pulses are lost, and the other levels keep their pulses. Input
   devices four times wider did not help, and with them the crossing at ff with wcs passives on
   1.32 V lost its 10 % pulses again (its carrier fell from 0.395 to 0.381 V pp). This case is
   not mended. It needs an input stage that works over the
   whole carrier span on 1.08 V at ss and -40 C, or a smaller carrier span with bcs passives.

Lost pulse voided the carrier bench
   With the servo's capacitor at a quarter of its size (the planted fault), the carrier at
   slow_hot rang and no longer reached the 90 % level in the last period. The carrier crossing's
   measure failed, and signoff voided the run instead of counting a lost pulse and a low margin.
   The bench now looks for a level's carrier crossings only where the carrier reaches that level,
   so the same run gives one lost pulse and a margin of 22.7 degrees. With that bench,
   ``signoff run --only faults`` gives the planted fault 14.1 to 26.7 degrees at the four
   corners, against 59.9 to 65.5 degrees without it. The faults check then compares with a
   clean copy of the whole specification, the modulator included, and that part was stopped
   unfinished, so its own verdict has not been printed yet.

Short pulses at fast_cold
   The model bench gave 65.37 dB at fast_cold against 66 dB, limited by a second harmonic.
   In the carrier bench there the comparator's rise delay was 0.57 ns and its fall delay
   0.27 ns at 10 % duty, against 0.44 and 0.40 ns at 50 %, so the pulse lost width towards
   both ends of the scale. The carrier swings 0.81 V pp at fast_cold, 1.65 times its swing at
   tt, because its current follows 1/R and C_tri is at its smallest. The pairs' linear range,
   set by the tail current times R_x, does not follow it. At 10 and 90 % duty each pair sees
   0.16 V at the crossing, and with R_x at 3.9 kohm (bcs, -40 C) both pairs had steered almost
   their whole tails. The carrier's slope then reached the summing node mainly through the phase-lead
   capacitor, and the edge after the long state came late while the one after the short state
   came early. R_x is now 8.5 kohm (5.8 kohm at fast_cold), which gives 66.18 dB there.

   Lab runs of the carrier bench's comparator section at fast_cold ruled out the other stages.
   Four times wider tails, a resistor between the output branches, and a detector or output
   branches at twice the current all left the spread within 0.03 ns of 0.30 ns or made it
   worse. R_x at 11.4 kohm cut the width loss at 10 % duty at fast_cold from 0.30 to 0.08 ns,
   but the rise delay at 90 % duty then exceeded the one at 50 % by 0.20 ns at tt and 0.34 ns
   at slow_hot, and the model loop with those delays gave 64.5 dB at slow_hot. With R_x at
   11.4 kohm and a 13.5 fF lead capacitor, the fall delay at 90 % duty at slow_cold grew from
   0.87 to 1.08 ns and the model bench gave 46.93 dB there. Note that the model's SNDR falls
   off a cliff once that delay passes about 0.9 ns at slow_cold, because the pulse then runs
   past the end of its period. The design had 0.03 ns of room there, and it now has 0.1 ns.

Noise fit stalled at its operating point
   With R_x at 8.5 kohm the model's ``.noise`` run at tt failed its operating point: gmin and
   source stepping gave up, as they did before, and the transient fallback stopped on a time
   step too small. The deck now allows 1000 iterations and 50 gmin steps, which converge at
   every corner.

Crossed corners
---------------

The locked corners pair ff with bcs passives and ss with wcs passives, and a signoff row cannot
cross the resistor corner with the MOS corner. Each short bench was therefore run once outside
CI, by a lab runner that writes the same header as signoff, at four crossings: ff with wcs
passives at 85 C and ss with bcs passives at -40 C, each at 1.08 V and 1.32 V. The table gives
each figure against its limit. The ring and DAC rows were run again after the phase buffers'
keeper, the break-before-make DAC switches and the DAC's second clock inverter; the ring's old
trim-run rates (4 to 6 MHz at trim 0) were timed across the gate bursts. The carrier's mean is held to the 100 to 120 mV of its row on fast
silicon at -40 C and 1.08 V, and the ring's trim-0 rate to the 50 MHz of its row. The ring's INL
limit applies to the extracted layout, and every figure here is from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ff, wcs, 85 C, 1.08 V
     - ff, wcs, 85 C, 1.32 V
     - ss, bcs, -40 C, 1.08 V
     - ss, bcs, -40 C, 1.32 V
   * - ``bias``
     - pm_deg (degrees)
     - at least 45
     - 59.1
     - 57.9
     - 64.5
     - 62.3
   * - ``bias``
     - startup_ns (ns)
     - at most 1000
     - 518.8
     - 385.6
     - 366.1
     - 291.4
   * - ``ota``
     - pm_deg (degrees)
     - at least 55
     - 69.3
     - 67.0
     - 73.0
     - 70.7
   * - ``ota``
     - gain_db (dB)
     - at least 50
     - 64.8
     - 65.6
     - 68.9
     - 69.3
   * - ``ota``
     - cm_pm_deg (degrees)
     - at least 45
     - 69.6
     - 69.4
     - 61.7
     - 65.2
   * - ``ota``
     - lag_ns (ns)
     - at most 0.1
     - 0.0263
     - 0.0673
     - 0.0588
     - 0.0299
   * - ``ota``
     - startup_ns (ns)
     - at most 1000
     - 804.3
     - 824.0
     - 565.8
     - 492.6
   * - ``carrier``
     - pm_deg (degrees)
     - at least 45
     - 64.4
     - 55.0
     - no overshoot
     - 59.9
   * - ``carrier``
     - lost_pulses (count)
     - 0
     - 0
     - 0
     - 5, unmet
     - 0
   * - ``carrier``
     - mean_offset_mv (mV)
     - 100 to 120
     - 112.2
     - 104.6
     - 110.0
     - 106.0
   * - ``ring``
     - freq_mhz_trim0 (MHz)
     - at most 50
     - 19.5
     - 16.9
     - 27.9
     - 30.8
   * - ``ring``
     - freq_mhz_trim63 (MHz)
     - at least 42.9
     - 69.2
     - 66.7
     - 70.0
     - 92.9
   * - ``ring``
     - inl_pct (% of full scale)
     - at most 0.5
     - 0.169
     - 0.150
     - 0.708, unmet
     - 0.287
   * - ``noise``
     - vn_uv (uV rms)
     - at most 35
     - 31.3
     - 31.3
     - 20.0
     - 20.0
   * - ``dac``
     - dc_error_pct (% of full scale)
     - at most 0.5
     - 0.127
     - 0.393
     - 0.155
     - 0.164

Three misses of the first lab run are mended: the comparator's lost pulses and the carrier
servo's margin and mean at ff with wcs passives on 1.32 V (see Level reference on followers and
Servo margin on fast silicon at 85 C), and the bias loop's margin at ss with bcs passives on
1.08 V (see Loop margin from a false operating point). None of them can be a row, because each
needs a resistor corner that its MOS corner does not carry, so ``signoff/pending`` keeps them
under ``crossed-corners`` with their figures.

The comparator still loses its five 10 % pulses at ss with bcs passives on 1.08 V (see Lost
10 % pulses at ss with bcs passives). At that crossing the carrier servo's step response has no
overshoot, so the carrier bench prints no margin. In the bench's second-order model that means
a damping above 1, which is a margin above 76 degrees. With the DAC's break-before-make switches and its
second clock inverter the DAC's DC share is within 0.39 % at every crossing (0.84 % before). With
the keeper in the phase buffers the ring gives no extra edge at any crossing, but its INL is
0.71 % at ss with bcs passives on 1.08 V, from the same stop error as at slow_hot (see Error at
each stop).

Noise bench
-----------

No operating point
   The first noise bench failed its operating point, because the stopped ring and the held
   carrier leave nodes with no DC path. A 1 Tohm shunt on every node (``rshunt``) gives them one.

Shares scaled from the output
   The first shares were the output contributions scaled by the input total. The integrator's
   gain falls above 122 kHz, so that overweighted flicker and gave 10.6 uV for the input
   resistors instead of the 12.9 uV of 4kTR. The shares are now each contribution's output
   spectrum divided by the gain at every frequency and integrated, and the groups must add up to
   the input total within 2 %.

Model
-----

Comparator fault not measured at slow_cold
   With the planted comparator fault's reference-pair degeneration at 407 um, the patched
   comparator lost two pulses in the model bench's carrier run at slow_cold, so the model could
   not be fitted, sndr_db read not measured there, and the fault check of CI failed. At 507 um
   (signoff sim of the patched model bench) no corner loses a pulse, and the model gives
   69.25, 68.03, 44.42 and 68.26 dB at tt, slow_hot, slow_cold and fast_cold.

Ring model stuck at time zero
   The first ring model waited for its enable with ``if (!enabled)``. At time zero the enable
   is still unknown, so the test passed, the run loop found it false at once and the process
   spun without advancing time. The model now waits for ``enabled === 1``.

Integrator fit with open outputs
   The first fit deck took the integrator from the OTA bench without its probe sources, so the
   OTA drove nothing and an RZ pulse of code 5 moved cp - cn by 4 mV instead of about 110 mV.
   The OTA outputs now connect to the integrator's output nodes.

Charge lost through R_in during a pulse
   The DAC's own charge for a pulse of three net units gave 37.9 mV per unit at tt, but cp - cn
   moved by 36.3 mV per unit. While the RZ current steps, the virtual grounds move and about
   4 % of the charge returns through R_in. The fit now takes the response at the comparator
   inputs, with only the bench's 500 kohm DC path removed, so the model carries that loss.

DC transfer off at slow_hot
   With the input slope and the unit step both from single pulses, the model put -50 and
   +50 % of full scale at 2.49015 and 4.50985 at slow_hot, while the transistors' corrected
   means were 2.50036 and 4.48249, so the agreement was 0.68 % against 0.5 %. The charge that a
   pulse loses through R_in comes back in a steady loop, because the virtual grounds return
   to their start every clock, and the loaded DAC adds its own gain error (see "Compression
   in the loop"). A loaded fit deck (``benches/model/loaded.sp``) now runs the DAC, OTA and
   integrator at -50 and +50 % with alternating codes, finds the mean of 2 x code - 7 that
   balances each input, and sets the input slope so that the model settles there. The
   agreement is then 0.26 % at tt, 0.29 % at slow_hot and 0.07 % at fast_cold (lab runs of the
   modulator bench with its post step).

Wound-up integrator in DC runs
   With the input applied from time zero, a DC run at +50 % of full scale ramped the integrator
   through the calibration, while the DAC held mid-code, to 30 codes of state, and 16 settling
   clocks could not bring it back. The input now starts when ready rises, as the transistor
   bench applies its levels after the calibration.

Drawn ring called a schematic in the plots
   The datasheet's ring and DC plots took their source from signoff's values.csv, which names
   the configuration's netlist and says schematic even where the ring is simulated from its
   layout, so the plots of CI runs with the drawn ring read "schematic". The plot script now
   reads each run's cells.spice, where signoff marks the extracted ring, and the plots say
   "schematic, ring extracted".

Spectrum fill-in
   The spectrum first filled the tone's lobe and the DC bins at the band's mean density. A
   record with spurs at a known 60 dB then read 59.25 dB, because the spurs were spread over
   the filled bins. The fill now takes the mean of the five bins beside each gap, and the known
   record reads 60.00 dB.

Noise sequence short of its spectrum
   Gaussian white noise shaped by the ``.noise`` density gave 23.0 uV in the band against the
   spectrum's 24.7 uV at tt, because a single record's bins scatter. Every bin now gets exactly
   the density's power with a random phase, and the band is scaled to ngspice's own integral.

Second harmonic from the comparator
   At tt the noiseless model gives 69.5 dB, limited by a second harmonic at -70.4 dBc. The
   comparator's fall delay is shorter than its rise delay by 0.05 ns at 50 % duty and by 0.12
   to 0.14 ns at 10 and 90 %, so the pulse width loses an amount that is even in the distance
   from mid-scale, and only the integrator shapes it. With the delays of every level set equal
   the model gives 75.7 dB. Moving the RZ window 0.2 ns earlier gives 75.5 dB, because the fit
   puts the window's charge 0.11 ns after the carrier minimum (the DAC's clock-to-charge delay
   of 0.28 ns and the 0.05 ns lag against the carrier's 0.22 ns). Both are circuit changes,
   recorded here for the comparator and the DAC.

Planted fault that voided the row
   The first planted comparator fault drew xry at a tenth of its length. The reference pair then
   steered its whole tail within a few tens of millivolts, the carrier fit lost four pulses at
   slow_hot, and the model bench stopped with no figure, so ``sndr_db`` was not measured rather
   than failed. The planted fault now leaves xry at its earlier 5.7 kohm beside an 8.5 kohm
   xrx, which keeps every pulse and gives 59.55 dB at slow_hot.
