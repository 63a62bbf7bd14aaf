lazuli-gate datasheet
=====================

lazuli-gate is a continuous-time delta-sigma modulator IP for the baseband receive path of an IHP
SG13G2 radio. It converts a differential input of 400 mVpp full scale in a 1 MHz band at
100 MS/s, and delivers a 3-bit code every clock. The IP runs from one 1.2 V supply, a 200 MHz
clock and a 0.4 V reference, and draws 1.58 mW at the typical corner.

An active-RC integrator drives a clock-synchronous pulse-width modulator. The pulse gates a
seven-stage current-starved ring oscillator, whose phase is sampled every clock, so the ring
adds a first-order difference to the loop and the quantization noise is shaped by
(1 - z^-1)^2. Each sampled phase bit drives one unit of a return-to-zero DAC, and the ring's
rotation gives the DAC element rotation without extra logic. After reset, the logic calibrates
the ring's rate to 42.9 to 46.9 MHz and then asserts ready.

The mean output code is 3.5 + 10 x V_id, with V_id = vinp - vinn in volts. Inputs of -50 %, 0
and +50 % of full scale therefore give mean codes of 2.5, 3.5 and 4.5. The gain is a ratio of
rsil resistors, because the DAC unit current is VREF / R_b and R_b is four input resistors in
series plus 40 ohm for the source.

::

     vinp ─R_in─┬──────────┐   ┌─R_z─C_int─┐                carrier (triangle, minimum at T/2)
     vinn ─R_in─┼┐         ├───┤    OTA    ├──R_s──┬─ cp/cn ─┐      │
                ││ RZ DAC ─┘   └───────────┘       │         ├─ PWM comparator ─ gate ─┐
                ││ (7 units, T/4 to 3T/4)     NRZ ─┘         │                          │
                │└───────────────────────────────────────────┘      7-stage gated ring ─ ph[6:0]
                │                                                                       │
                └── dac[6:0], clk, clkq, swap, trim[5:0], run ◄── logic (divide, sample,
                                                                   XOR, calibrate) ◄────┘
     clk2x (200 MHz) ─► logic          vref ─ bias V-to-I (R_b = 4 R_in + 40 ohm) ─ mirrors

Pins
----

The top cell is ``lazuli_gate``. Every digital pin swings between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - supply of the analog blocks and the logic
   * - ``vss``
     - supply
     - 0 V
     - ground
   * - ``vinp``, ``vinn``
     - analog input
     - 0.70 V common mode, V_id within +-200 mV
     - differential input, about 5 kohm per side into a virtual ground near 0.35 V
   * - ``vref``
     - analog input
     - 0.40 V
     - reference of the bias V-to-I converter, which sets every current and the DAC unit
   * - ``clk2x``
     - digital input
     - CMOS, 200 MHz
     - clock, divided by two inside into the 100 MHz sampling clock and its quadrature
   * - ``rst_n``
     - digital input
     - CMOS, active low
     - asynchronous reset, its release starts the ring calibration
   * - ``code0`` to ``code2``
     - digital output
     - CMOS
     - output code 0 to 7, ``code2`` most significant
   * - ``ready``
     - digital output
     - CMOS
     - asserted once the ring is calibrated and the code carries ring data

Operating conditions
--------------------

The figures in this datasheet hold only within these conditions.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply vdd (V)
     - 1.08
     - 1.20
     - 1.32
     -
   * - Temperature (C)
     - -40
     - 27
     - 85
     -
   * - clk2x frequency (MHz)
     -
     - 200
     -
     - sampling at 100 MS/s
   * - clk2x duty cycle (%)
     - 49
     - 50
     - 51
     - see Clock
   * - vref (V)
     -
     - 0.40
     -
     - testbenches drive it through 100 ohm
   * - Input common mode (V)
     -
     - 0.70
     -
     -
   * - Source resistance per input side (ohm)
     -
     -
     - 10
     - included in R_b
   * - Full-scale input, differential (mVpp)
     -
     - 400
     -
     - mean code 1.5 to 5.5
   * - Load on ``code0`` to ``code2`` and ``ready`` (fF)
     -
     -
     - 10
     - load of the timing constraints

Clock
~~~~~

The logic divides clk2x by two. clk rises on the first rising clk2x edge after the release of
rst_n and on every second rising edge after it, and clkq follows clk by one clk2x half period.
The RZ window of the DAC is clkq, so its centre moves by (duty - 50 %) x 5 ns with the duty of
clk2x, against a budget of 0.1 ns for the window's offset from the carrier minimum. The model
at tt gives 68.17 dB at 49 % duty and 66.31 dB at 51 %, against 67.25 dB at 50 % and 65.42 dB at
52 % (run D, made before the DAC's window and the model's loaded fit were last changed), so the
duty must stay within 49 to 51 %. A clock that is high too long costs about 1 dB per percent. The testbenches drive clk2x through 50 ohm with 50 ps edges.

Reset and calibration
~~~~~~~~~~~~~~~~~~~~~

Hold rst_n low while the supply ramps and release it about 0.4 us after the ramp starts. The
modulator testbench ramps vdd over 100 ns and releases rst_n at 397.5 ns, half a clk2x period
before the first clk edge at 0.4 us. The bias testbench, with the bias alone on fixed loads,
puts the bias current within 1 % of its final value 287 to 558 ns after the ramp. In the
converter the OTA's start-up moves it out of that band again, so it stays within 1 % only once
the OTA current has settled (487 to 763 ns, OTA testbench). The bias is therefore still settling
when the modulator testbench releases rst_n, at every corner. While rst_n is low, clk and clkq
stand still and the DAC units stay split, so the integrator receives no differential current.

After the release the logic runs the ring free, counts its transitions over 8 clocks at trim 0,
picks a start trim from a table and steps the trim up or down at most twice until a count of 50
or 51 transitions in 8 clocks (44.6 to 45.5 MHz) is reached. The count compares the phases at
both clk edges, because a phase stays high about 2 ns longer than low. ready rises within 48 clocks of the release and never falls
until the next reset. Until ready, the DAC holds mid-code and the code carries no input
information. The modulator testbench applies its first input level 0.5 us after the release,
and each DC figure is the mean code over 64 clocks that start 16 clocks after a level step.

Trim 0 is the lowest code, so the calibration requires a ring below 46.9 MHz at trim 0. The
drawn ring runs at most 28.2 MHz there (fast_cold at 1.08 V, extracted). It calibrates to
44.25 to 45.44 MHz at the corners, ready after 36 to 47 clocks, and to 43.59 to 45.10 MHz in
four mismatch samples at tt (run A).

The ring's rate drifts by about 1 % per 3 C and 1 % per 1 % of supply. You must reset the
converter after a change of 10 C or 2 % of supply.

Output timing
~~~~~~~~~~~~~

code0 to code2 and ready change on the rising clk2x edges on which clk rises, and the routed
logic settles them within 2.5 ns of clk at its slow and fast corners. Sample them on the next
rising clk2x edge. The code is the count of the DAC bits of the clock before.

Performance
-----------

Each figure below says whether it comes from the model, the schematic or an extracted layout.
Unless a row says otherwise, analog figures come from the schematic with estimated wire loads,
and the logic runs as RTL in co-simulation. Noise is an estimate from .noise, because the
ngspice transient is noiseless. The model's SNDR uses that noise estimate and an estimated ring
jitter of 0.66 to 1.26 ps rms per transition, so it is an estimate as well.

The figures come from the runs below. ``build/signoff/lazuli_gate/spec/values.csv`` of run A
holds every row at every corner, and ``make datasheet-plots`` redraws the plots from the same
build folder.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Recorded in
   * - A
     - ``.ci/run`` on a clean clone of commit 1e1615b: ``signoff run signoff/lazuli_gate.toml``,
       every bench at the four locked corners and four mismatch samples, with the ring extracted
       from its layout
     - README, Results
   * - B
     - the same CI run: ``signoff run signoff/ring.toml`` on the drawn ring
     - README, Results
   * - D
     - ``make model-levels``, ``make model-window`` and ``make model-duty`` at tt
     - Model sweeps

A dash marks a corner at which the row is not defined. Figures in parentheses are printed at
corners at which the row is not judged. The flow rows have one figure each, the worst of the
slow and fast Liberty corners.

.. csv-table:: Rows of the specification
   :header: "Row", "Limit", "Source", "tt", "slow_hot", "slow_cold", "fast_cold", "Run", "Status"
   :widths: 26, 11, 11, 8, 8, 8, 8, 5, 15

   "``noise_uv``, input-referred noise, 1 kHz to 1 MHz (uV rms)", "at most 35", "schematic, .noise estimate", "25.7", "31.7", "22.9", "19.7", "A", "met"
   "``noise_uv_stretch``, the same, stretch", "at most 25", "schematic, .noise estimate", "25.7", "31.7", "22.9", "19.7", "A", "missed at tt and slow_hot, gates nothing"
   "``dc_error_tt_pct``, DC error at -50, 0 and +50 % of full scale (% of full scale)", "at most 0.75", "schematic, ring extracted", "0", "–", "–", "–", "A", "met"
   "``dc_error_pct``, the same at every corner", "at most 1.5", "schematic, ring extracted", "0", "0.78", "0.39", "0.39", "A", "met"
   "``dc_error_mismatch_pct``, the same in mismatch samples 1 to 4 at tt", "at most 1.5", "schematic, ring extracted", "0.39, 0.39, 0, 0", "–", "–", "–", "A", "met"
   "``power_mw``, supply power in conversion (mW)", "at most 3", "schematic, ring extracted", "1.61", "(1.07)", "(1.36)", "(2.57)", "A", "met"
   "``ota_pm_deg``, OTA loop phase margin with the integrator load (degrees)", "at least 55", "schematic", "73.8", "78.9", "80.9", "68.1", "A", "met"
   "``ota_gain_db``, OTA DC gain with the integrator load (dB)", "at least 50", "schematic", "69.9", "66.2", "72.6", "70.7", "A", "met"
   "``ota_cm_pm_deg``, common-mode loop phase margin (degrees)", "at least 45", "schematic", "67.9", "72.9", "66.5", "63.0", "A", "met"
   "``ring_inl_pct``, ring phase against duty 10 to 90 %, INL (% of full scale)", "at most 0.5", "extracted", "0.21", "0.44", "0.25", "0.27", "A", "met"
   "``bias_pm_deg``, V-to-I loop phase margin (degrees)", "at least 45", "schematic", "60.4", "63.9", "60.4", "55.8", "A", "met"
   "``bias_startup_ns``, supply ramp to bias current within 1 % (ns)", "at most 1000", "schematic, bias alone", "327", "558", "319", "287", "A", "met"
   "``carrier_pm_deg``, carrier level servo phase margin (degrees)", "at least 45", "schematic", "59.7", "65.6", "61.9", "63.3", "A", "met"
   "``sndr_db``, SNDR in 1 MHz for a -3 dBFS tone (dB)", "at least 66", "model, noise and jitter estimated", "68.94", "67.49", "71.93", "67.82", "A", "met"
   "``sndr_db_stretch``, the same, stretch", "at least 70", "model, noise and jitter estimated", "68.94", "67.49", "71.93", "67.82", "A", "met at slow_cold only, gates nothing"
   "``model_agree_pct``, model DC transfer against the transistors (% of full scale)", "at most 0.5", "model and schematic", "0.24", "0.27", "0.06", "0.06", "A", "met"
   "``logic_failures``, failed checks of the logic testbench (count)", "0", "RTL with the ring model", "0", "–", "–", "–", "A", "met, 4 listed misses"
   "``logic_x_outputs``, outputs unknown after reset (count)", "0", "gate netlist", "0", "–", "–", "–", "A", "met"
   "``flow_violations``, router and DRC violations of the routed logic (count)", "0", "routed logic", "0", "–", "–", "–", "A", "met"
   "``flow_setup_slack_ns``, worst setup slack with a 5 % derate (ns)", "at least 0", "routed logic, extracted parasitics", "0.618", "–", "–", "–", "A", "met"
   "``flow_hold_slack_ns``, worst hold slack with a 5 % derate (ns)", "at least 0", "routed logic, extracted parasitics", "0.113", "–", "–", "–", "A", "met"

The project adds rows of its own for the blocks, the calibration and the drawn ring. The rows
at 1.08 and 1.32 V run at the locked corner named in their column with the supply changed.

.. csv-table:: Rows of the project
   :header: "Row", "Limit", "Source", "tt", "slow_hot", "slow_cold", "fast_cold", "Run", "Status"
   :widths: 26, 11, 11, 8, 8, 8, 8, 5, 15

   "``integrator_lag_ns``, RZ pulse offset at the comparator inputs (ns)", "at most 0.1", "schematic", "0.0008", "0.014", "0.021", "0.003", "A", "met"
   "``ring_fast_low_supply_mhz``, ring at trim 0 at 1.08 V (MHz)", "at most 50", "extracted", "–", "–", "–", "28.2", "A", "met"
   "``ring_slow_high_supply_mhz``, ring at trim 63 at 1.32 V (MHz)", "at least 42.9", "extracted", "–", "51.8", "–", "–", "A", "met"
   "``carrier_low_supply_offset_mv``, carrier mean above vcm at 1.08 V (mV)", "100 to 120", "schematic", "–", "–", "–", "101.9", "A", "met"
   "``ota_startup_ns``, supply ramp to OTA current within 1 % (ns)", "at most 1000", "schematic", "627", "763", "588", "487", "A", "met"
   "``ring_calibrated_mhz``, ring after calibration from reset (MHz)", "42.9 to 46.9", "schematic, ring extracted", "45.44", "44.94", "44.25", "45.35", "A", "met"
   "``dac_dc_error_tt_pct``, DAC share of the offset and gain error, loaded by the integrator (% of full scale)", "at most 0.05", "schematic", "0.011", "–", "–", "–", "A", "met"
   "``dac_dc_error_pct``, the same at every corner", "at most 0.5", "schematic", "0.011", "0.146", "0.161", "0.041", "A", "met"
   "``comparator_lost_pulses``, PWM periods without a pulse at 10 to 90 % duty (count)", "0", "schematic", "0", "0", "0", "0", "A", "met"
   "``flow_clkq_skew_ns``, clkq edge offset from 2.5 ns after clk (ns)", "at most 0.1", "routed logic, extracted parasitics", "0.074", "–", "–", "–", "A", "met"
   "``ring_start_mhz``, drawn ring at trim 0 (MHz)", "at most 50", "extracted", "19.6", "15.5", "18.1", "26.2", "B", "met"
   "DRC and LVS of the drawn ring", "clean, match", "layout", "clean, match", "–", "–", "–", "B", "met"

The following figures are printed by the same runs and carry no limit of their own.

.. csv-table:: Further figures
   :header: "Figure", "Source", "tt", "slow_hot", "slow_cold", "fast_cold", "Run"
   :widths: 36, 14, 10, 10, 10, 10, 10

   "mean codes at -50, 0 and +50 % of full scale", "schematic, ring extracted", "2.5, 3.5, 4.5", "2.5, 3.4688, 4.4688", "2.5156, 3.4844, 4.5", "2.5, 3.5156, 4.5", "A"
   "state-corrected mean codes", "schematic, ring extracted", "2.4942, 3.4904, 4.4934", "2.4975, 3.4891, 4.4851", "2.5049, 3.4976, 4.4928", "2.4995, 3.5025, 4.5006", "A"
   "trim after calibration", "schematic, ring extracted", "31", "61", "46", "15", "A"
   "ring after calibration in mismatch samples 1 to 4 at tt (MHz)", "schematic, ring extracted", "43.59, 44.34, 44.89, 45.10", "–", "–", "–", "A"
   "ready after the release of rst_n (clocks)", "schematic, ring extracted", "36", "36", "47", "36", "A"
   "offset of the RZ window centre from the carrier minimum (ns)", "schematic", "0.086", "0.120", "0.059", "0.048", "A"
   "ring at trim 20 (MHz)", "extracted", "37.3", "28.0", "31.6", "51.3", "A"
   "carrier swing (V pp)", "schematic", "0.49", "0.31", "0.44", "0.81", "A"
   "comparator delay spread over crossing levels (ns)", "schematic", "0.16", "0.21", "0.09", "0.20", "A"
   "ring jitter per transition (ps rms, an estimate)", "model", "0.87", "1.26", "1.02", "0.66", "A"

Plots
-----

``make datasheet-plots`` draws the plots below from a signoff build folder
(``SIGNOFF_BUILD``, ``build/signoff/lazuli_gate`` by default) and the model sweeps document. The
plots here were drawn from the build folder of run A and from run D.

.. image:: datasheet_spectrum.png

Output spectrum of the model at its worst corner for a -3 dBFS tone (run A), with noise
estimated from .noise and an estimated ring jitter.

.. image:: datasheet_levels.png

SNDR of the model against the level of the input tone at tt (run D).

.. image:: datasheet_dc.png

DC transfer of the transistor modulator at each corner (run A), against the ideal
3.5 + 10 x V_id, and its error in percent of full scale with the limits at tt and at the
corners.

.. image:: datasheet_ring.png

Ring phase per clock against the PWM duty on the extracted ring at tt (run A), with its
best-fit line, and the residuals that give the INL.

.. image:: ring_layout.png
   :width: 100%

Layout of the drawn ring with its phase buffers and trim (98 um by 73 um).

Open items
----------

These rows and parts are not met yet.

- The SNDR meets 66 dB at every corner, but the stretch of 70 dB only at slow_cold (model).
- The clk2x duty limit of 49 to 51 % rests on the model at tt alone.
- Runs outside CI at crossed corners (MOS and resistor corners crossed, at 1.08 and 1.32 V)
  show that the comparator loses its five 10 % pulses on ss silicon with bcs resistors at 1.08 V
  and -40 C. The carrier servo's margin is not printed there, because its step response has no
  overshoot.
