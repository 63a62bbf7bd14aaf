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

Logic and co-simulation
-----------------------

Bit order of d_cosim
   The first top cell listed the co-simulated vectors least significant bit first, so clk2x
   reached ph[6] and the divider never toggled. ngspice's d_cosim maps the first node of a
   list to the most significant bit of the Verilog vector. The top cell now lists every vector
   from its most significant bit.

DAC pattern during reset
   With swap held in reset, the DAC rested at code 3 in every clock instead of alternating 4
   and 3, so the integrator would ramp for the whole reset. swap now toggles freely like the
   clock divider, and the 4/3 alternation holds the integrator still until the first samples
   are valid.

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

OTA
---

Tail out of saturation at slow_cold
   The first tail ran from ibp units, which keep only 0.25 V at slow_cold. It left saturation,
   a positive common-mode path (output, C_int, input common mode, tail) opened, and the CMFB
   margin fell to about 31 degrees. The tail now runs from a low-overdrive local PMOS line fed
   by two ibp units.

DAC charge lost through R_in
   During each RZ pulse the virtual ground moves by the output slope over the loop bandwidth,
   so part of the DAC charge flows through R_in instead of C_int. The lost share is about
   1 / (2 pi f_u R_in C_int), 3.5 % at tt and 6 % at slow_hot in the OTA bench, and it is a gain
   error of the modulator (about 0.9 to 1.5 % of full scale at +-50 %). The plan's budget
   counted only the finite DC gain.

Modulator run
-------------

Timestep too small
   The transistor run of the whole modulator stops with ngspice's "timestep too small" at a
   time that moves with every change of tolerance or circuit (0.24 to 1.77 us). A dump of the
   last accepted points shows the PWM comparator's output stage in mid-transition at the stop.
   Neither a node shunt, a larger transient iteration limit, a smaller gmin, trapezoidal
   integration nor first-order Gear removed it at one failing point. A tighter reltol (1e-4)
   passed that point but doubles the run time. The comparator's output stage is the first
   suspect.

Run time
   The run is slower than planned. With reltol 1e-3 the tt run had not finished 2.8 us after
   60 minutes with seven other runs on the machine, against the plan's 40 minutes. The DAC holds
   about 190 transistors, mostly in its per-half-cell multiplexers, which is the first place to
   save.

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

Reference rippled by the lead capacitor
   The lead capacitor's twin first went from the summing node to the level reference, which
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
