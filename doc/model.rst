Real-number model
=================

The model in ``model/lazuli_gate_model.sv`` runs the whole loop in Icarus Verilog, with the
converter logic (``rtl/lazuli_gate_logic.sv``, calibration included) unchanged inside it. The
analog blocks are replaced by equations whose parameters come from short transistor runs at
the same corner, so a 2^15-clock record takes about ten seconds. The ``model`` bench fits the
parameters, runs the loop for a -3 dBFS tone at bin 65 (198 kHz) and prints its SNDR in the
1 MHz band as ``sndr_db``.

Noise in the model is an estimate from ``.noise``, because ngspice's transient is noiseless.
The ring's jitter is an estimate too, made from the ring run's switching current as described
below. Both are seeded, so every run of a corner gives the same figure.

Loop equations
--------------

The state x is the differential voltage at the comparator inputs (cp - cn) at the start of a
clock period, and t runs from 0 to T = 10 ns within the period. With n_ones of the seven DAC
bits high, the DAC's net units are u = 2 n_ones - 7, and the code is n_ones.

The comparator input within the period is piecewise linear::

    s(t) = x + g_in (v_in + v_n) t + s_u u r(t) + s_nrz u'(t)

where v_in is the input averaged over the period (the exact mean of the sine), v_n is the
period's noise sample, r(t) rises linearly from 0 to 1 across the RZ window, and u'(t) is
the previous period's u until the bits change at ``BIT_DELAY_NS`` and the present one after.
The window opens and closes with clkq as the logic makes it, delayed by the DAC's own delay
and the integrator's remaining lag, plus ``WINDOW_OFFSET_NS`` for the sweep::

    window = [clkq rise, clkq fall] - clk rise + DAC_DELAY_NS + LAG_NS + WINDOW_OFFSET_NS

The carrier c(t), referred to the comparator's level reference, is a triangle of peak-to-peak
``CARRIER_PP_V`` about ``CARRIER_MEAN_V`` with its minimum at T/2 + ``APEX_NS``. The comparator
output is high while s(t) > c(t). Both s and c are straight between the breakpoints (bit
change, window edges, carrier apex and tops), so each crossing is solved exactly per period,
with no time step. A rising crossing reaches the ring gate after the rise delay, and a falling
one after the fall delay, each interpolated in the table of delay against crossing level
(10 to 90 % of the carrier swing). At the end of the period::

    x' = x + g_in (v_in + v_n) T + s_u u

The ring (``lazuli_gate_ring_model``, in its own file) makes one of its 14 transitions per
cycle every 1 / (14 f), where::

    f = F0_MHZ ((20 + trim) / 20) ^ TRIM_EXPONENT

while run is high. While only the gate is high it runs at ``GATED_GAIN`` times that rate, and
each start loses ``START_LOSS_PS`` of the pulse (a negative figure is a gain). The phases
freeze while neither is high. Each transition interval carries a Gaussian jitter of
``JITTER_PS``. The rest of the ring's phase against duty, the residual of its best-fit line,
is applied by moving the pulse's end by residual / (14 f x ``GATED_GAIN``).

The integrator is ideal: it has no finite gain and no output limit. The input is applied once
the calibration has raised ready, as in the transistor bench, so the integrator is not wound up
while the DAC holds mid-code.

Parameters
----------

Each parameter comes from a deck in ``benches/model`` that the bench runs at the corner with
signoff's header and netlist. The four runs and the loop took 3.5 to 4.2 minutes of one core at
each corner, beside other runs.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Parameter
     - Meaning
     - Run that sets it
   * - ``INPUT_SLOPE``
     - slope of cp - cn per volt of differential input (1/ns)
     - ``lag``: a 20 mV, 10 ns input pulse through R_in, the OTA and R_s
   * - ``UNIT_STEP_V``
     - change of cp - cn for one net DAC unit over a window
     - ``lag``: one RZ pulse of code 5 (three net units)
   * - ``NRZ_UNIT_V``
     - direct step at the comparator for one net unit
     - ``lag``: operating points at codes 5 and 2
   * - ``LAG_NS``
     - centroid of the slope at cp - cn after that of the integrator's input charge
     - ``lag``: the same RZ pulse
   * - ``DAC_DELAY_NS``
     - centroid of the DAC's charge after the centre of clkq at its pin
     - ``lag``: the same RZ pulse
   * - ``CARRIER_PP_V``, ``CARRIER_MEAN_V``, ``APEX_NS``
     - carrier swing, mean against vcm + 0.11 V, and minimum after clk falls at its pin
     - ``carrier``: carrier and comparator, settled for 50 periods
   * - ``RISE_xx``, ``FALL_xx``
     - comparator delay from a crossing to the pulse edge at 10, 30, 50, 70 and 90 % duty
     - ``carrier``: three periods at each duty
   * - ``F0_MHZ``
     - free-running ring at trim 0
     - ``ring``: free run at trim 0
   * - ``TRIM_EXPONENT``
     - exponent of the rate against trim units
     - ``ring``: free run at the trim nearest 44.6 MHz (0.852 if that trim is below 4)
   * - ``GATED_GAIN``, ``START_LOSS_PS``, ``RESIDUAL_xx``
     - slope, offset and residuals of the phase per clock against duty
     - ``ring``: bursts at 10 to 90 % duty at that trim, read by the ring bench's phase script
   * - ``JITTER_PS``
     - rms jitter of one transition (an estimate)
     - ``ring``: switching current and rate at that trim
   * - noise sequence
     - input-referred noise per clock (an estimate)
     - ``noise``: ``.noise`` with the DAC split at mid-code
   * - ``BIT_DELAY_NS``
     - logic clock to DAC bit, fixed at 0.5 ns
     - not fitted: the kit flip-flop's clock-to-output and the output buffer

The jitter is kT/C of a stage node, doubled for the two devices that conduct, over the node's
slew of vdd / 2 in one stage delay. The node capacitance is taken as the ring's switching
current over 7 f vdd, so it includes the phase buffers and their wires.

The noise sequence has exactly the ``.noise`` density in every bin of the record, with random
phases from seed 1, interpolated in log-log between the points of the spectrum and held at its
ends outside 1 kHz to 1 MHz. Its band is scaled to ngspice's own integral (``vn_uv``), which
reads a few percent above the trapezoids over the spectrum's points.

Results
-------

The figures below come from the model bench of the CI run of commit 1e1615b, except the mean
code per volt and the window offset, which come from an earlier ``signoff sim`` run of the
bench with a calibration that stepped only up (its trims were 19, 35, 27 and 9). The window
offset is where the fitted RZ charge sits after the carrier minimum, the width loss is the
comparator's rise delay less its fall delay at 10, 50 and 90 % duty, and the ring's INL is that
of the fit run's five duties at the trim nearest 44.6 MHz.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``sndr_db`` (dB, at least 66)
     - 68.94
     - 67.49
     - 71.93
     - 67.82
   * - noise, ``vn_uv`` of the fit (uV rms)
     - 25.7
     - 31.7
     - 22.9
     - 19.7
   * - trim chosen by the logic in the model
     - 30
     - 57
     - 45
     - 15
   * - mean code per volt of input
     - 9.906
     - 9.931
     - 9.742
     - 9.904
   * - window offset (ns)
     - 0.109
     - 0.131
     - 0.104
     - 0.117
   * - width loss at 10, 50, 90 % (ns)
     - 0.02, 0.04, 0.18
     - -0.15, 0.02, 0.23
     - 0.03, 0.00, 0.04
     - 0.19, 0.04, 0.12
   * - ring INL at the fit trim (% of full scale)
     - 0.12
     - 0.29
     - 0.23
     - 0.25
   * - jitter per transition (ps, an estimate)
     - 0.87
     - 1.26
     - 1.02
     - 0.66

The transistor modulator's calibration in the same CI run reached trims 31, 61, 46 and 15. In
the earlier run, without its noise the model gave 68.0 dB at tt, 67.5 dB at slow_hot, 76.8 dB at
slow_cold and 66.4 dB at fast_cold, and with the comparator's 50 % delays at every level
71.1 dB at tt, 68.2 dB at slow_hot and 70.1 dB at fast_cold, so the width loss that remains,
largest at 90 % duty, is still the largest term at those corners. The ring's residuals and the
window offset follow, as the model sweeps document records for the window at tt.

Running the model
-----------------

You can run the bench at one corner::

    signoff sim signoff/lazuli_gate.toml model --corner tt

It prints every fitted parameter in lower case, the cost of each run, the trim that the
logic chose in the model and ``sndr_db``. It exits non-zero when a run fails, a comparator
pulse is lost or the loop writes no record.

The sweeps and the DC transfer reuse the parameters of one fit (``MODEL_CORNER``, tt by
default) and write their tables into the model sweeps document:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Target
     - Result
   * - ``make model-levels``
     - SNDR against tone level from -60 to 0 dBFS
   * - ``make model-window``
     - SNDR with the RZ window moved by 0, 0.1 and 0.2 ns
   * - ``make model-duty``
     - SNDR with a clk2x duty of 48 to 52 %
   * - ``make model-dc``
     - state-corrected mean codes at -50, 0 and +50 % of full scale

The DC transfer settles 16 clocks after ready and measures 64, as the transistor bench does,
and prints 3.5 + (sum of (code - 3.5) + change of state in codes) / 64 for each level.
``scripts/model_dc.tcl`` also reads ``model_parameters.txt`` from ``$SIGNOFF_DIR``, so it can
serve as a post step of a bench that fits the model.
