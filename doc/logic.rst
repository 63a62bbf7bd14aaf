Converter logic
===============

The logic divides the 200 MHz bench clock clk2x into the 100 MHz sampling clock clk and its
quadrature clkq, samples the seven ring phases on every rising clk, and XORs each sample with
the one before. Each XOR bit drives one DAC unit, and the registered count of the bits is the
output code. After reset the logic calibrates the ring before it raises ready. It is written in
SystemVerilog (``rtl/lazuli_gate_logic.sv``) and synthesised onto sg13g2_stdcell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk2x``
     - in
     - 1
     - bench clock, 200 MHz
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``ph``
     - in
     - 7
     - buffered ring phases, asynchronous to the clock
   * - ``dac``
     - out
     - 7
     - one bit per DAC unit, settled within 2.5 ns of the rising clk
   * - ``code``
     - out
     - 3
     - count of the ``dac`` bits of the clock before
   * - ``trim``
     - out
     - 6
     - ring trim code, added to the ring's base of 20 units
   * - ``run``
     - out
     - 1
     - runs the ring free during the calibration
   * - ``clk``
     - out
     - 1
     - clk2x divided by two
   * - ``clkq``
     - out
     - 1
     - clk delayed by a quarter period (2.5 ns)
   * - ``swap``
     - out
     - 1
     - exchanges the RZ half-cells, toggles every clock
   * - ``ready``
     - out
     - 1
     - asserted once the ring is calibrated and both samples are ring data

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Reset
     - Function
   * - ``clk_div``
     - rising clk2x
     - ``rst_n``
     - divider, drives the logic's clock tree through ``clock_root``
   * - ``clk_copy`` (cell ``clock_copy``)
     - rising clk2x
     - ``rst_n``
     - copy of the divider for the ``clk`` port
   * - ``clkq_div``
     - falling clk2x
     - ``rst_n``
     - quadrature clock for the ``clkq`` port
   * - ``swap``
     - rising clk
     - ``rst_n``
     - RZ half-cell exchange
   * - ``reset_sync``
     - rising clk
     - ``rst_n``
     - two-stage synchroniser, its last stage is ``reset_done``
   * - ``sample``, ``previous``
     - rising clk
     - ``reset_done``
     - the last two phase samples
   * - ``middle``
     - falling clk
     - ``reset_done``
     - phase sample between two rising clks, for the calibration's count
   * - ``middle_held``
     - rising clk
     - ``reset_done``
     - ``middle`` one clock later, for the calibration's count
   * - ``state``, ``run``, ``trim``, ``wait_count``, ``window_count``, ``tally``, ``steps``,
       ``first_window``, ``valid``
     - rising clk
     - ``reset_done``
     - calibration
   * - ``code``
     - rising clk
     - ``reset_done``
     - count of the ``dac`` bits

``clock_copy`` and the buffer ``clock_root`` are kit cells in synthesis, so that the copy is not
merged with the divider and the generated clock has a pin to sit on. The Logic flow document
describes why.

Reset
-----

While ``rst_n`` is low every register is cleared. The divider, its copies and swap are cleared
by ``rst_n`` itself, so clk and clkq stay low and the RZ units stay in their split state, with
no differential current into the integrator. The carrier does not ramp while clk is low, so
its level servo settles after the release, within 0.6 us at every locked corner. Hold ``rst_n``
low until the bias has started, 0.4 us after the supply ramp.

The first rising clk2x edge after the release starts the clocks. clk rises on that edge and clkq
half a clk2x period later. The rest of the logic leaves reset on the second clk edge, through
the synchroniser. The release of the divider needs no synchroniser, because any phase of the
divider is valid and each copy follows the divider within one clk2x edge.

Calibration
-----------

The calibration starts as soon as the logic leaves reset. It raises ``run``, takes a reference
sample on the next clk, and counts the ring's transitions over 8 clocks at trim 0. The count
compares registered phase samples from both clk edges, because the phase buffers keep a phase
high about 2 ns longer than low, and near 48 MHz a low phase can fall and rise again between
two rising clks. It never reads the unsynchronised phases, so an edge close to a clock edge
lands in one sample or the next and is counted once. Each window therefore ends half a clock
before the clk edge that closes it, and the ring settles for 15 ns after a trim change. A start
code is taken from a 24-entry table of that count, from 16 to 39 and above (the drawn ring
reads 18 at slow_hot in the modulator testbench). The logic then counts again. A
count of 50 or 51 transitions in 8 clocks (44.6 to 45.5 MHz) ends the search, because it lies
in the band at any sampling phase. Otherwise the trim steps by the codes that the count's
distance from 50 asks for, at most twice. A count below 50 steps up, rounded to the nearest
code, and a count above 51 steps down, rounded toward zero and by one code at least, because a
ring whose rate follows its current more closely than the start table assumes overshoots and
no count follows the last step. A step up from trim 44 or more is a third larger, because the
drawn ring follows the trim units to only about the power 0.64 there. Each count is registered
for one clock before the step is taken from it. After the last step the search ends wherever
the count lies. The logic then drops ``run`` and raises ``ready`` two clocks later. Until
``ready`` the DAC alternates between 4 and 3 units, which is mid-code on average. The ring must
run below 46.9 MHz at trim 0, because no code is lower. You must reset the converter after a change of 10 C or 2 % of supply.

Testbench
---------

Run the testbench and the reset test from the project's root:

    make logic

``make logic`` runs ``tclsh tests/logic/run.tcl``, which is also the ``logic`` bench of
``signoff/lazuli_gate.toml``. The script brings the gate netlist up to date (``make synth``),
compiles and runs both benches in Icarus, echoes one line per case as it goes, and prints
``failures`` and ``x_outputs``. A missing file, a compile error or a missing count line ends it
with a non-zero exit.

The ring around the logic is ``lazuli_gate_ring_model`` from the project's model
(``model/lazuli_gate_ring_model.sv``, included by ``model/lazuli_gate_model.sv``). At trim k the ring
runs at F0 x ((20 + k)/20) to the power of the trim exponent, its seven phases change one after
another every 1/(14 f), and it stands still while neither ``gate`` nor ``run`` is high. Above an
optional knee trim the rate follows the units to a second, lower exponent, and an optional
delay holds back every falling phase edge.

Every case is its own copy of the logic and the ring, and all cases run side by side on one
clk2x. Reset is held from power-up and released at 101.25 ns, between clk2x edges. Before the
release, each case moves its ring by 0 to 6 phases, so the calibration starts from a ring that
was stopped mid-rotation. After the release, ``gate`` carries a pulse centred on the falling clk
in every clock, 1 to 9 ns wide. The run ends at 900 ns, 80 clocks after the release.

.. list-table::
   :header-rows: 1

   * - Cases
     - Trim-0 rate (MHz)
     - Trim exponent
     - Jitter (ps rms per transition)
     - Phases moved in reset
   * - 0 to 26
     - 21 to 47 in 1 MHz steps
     - 0.852
     - 0
     - case number modulo 7
   * - 27 to 53
     - 21 to 47
     - 0.80
     - 0
     - as above
   * - 54 to 80
     - 21 to 47
     - 0.90
     - 0
     - as above
   * - 81 to 83
     - 46
     - 0.852, 0.80, 0.90
     - 0
     - 4
   * - 84 to 86
     - 21, 34, 47
     - 0.852
     - 5
     - 1, 2, 3
   * - 87 to 92
     - 15 to 20
     - 0.77
     - 0
     - 0 to 5
   * - 93 to 98
     - 15 to 20
     - 0.852
     - 0
     - 6, 0 to 4
   * - 99 to 104
     - 15.5, 16, 16.5, two cases each
     - 0.80 or 0.77, then 0.50 or 0.55 above trim 40
     - 0
     - 0 to 5
   * - 105 to 112
     - 15 to 22
     - 1.0
     - 0
     - 0 to 6, 0
   * - 113 to 120
     - 22, 23, 26, 27, 28, 29, 32, 40, falling edges 1.5 ns late
     - 0.852
     - 0
     - 0 to 6, 0

The exponent 0.852 is the ring's own at tt and on fast silicon, and 0.80 and 0.90 stand for the
corners. Cases 81 to 83 are the design review's finding 6, a ring at 46 MHz on trim 0 that
stopped with four phases high. The sweep covers finding 5. Cases 87 to 98 are slow rings like
the drawn ring at slow_hot, which runs 15.5 MHz at trim 0 and follows the trim units to about
the power 0.77. Cases 99 to 104 bend over at trim 40 as that ring does, which follows the units
to 0.65 from trim 40 to 48 and to 0.5 from 48 to 55. Cases 105 to 112 are rings whose rate is
proportional to their current, the steepest a starved ring can follow, for which the start
code overshoots the band. Cases 113 to 120 keep each phase high 3 ns longer than low, against
1.9 ns for the drawn ring at tt and 2.5 ns in one of its mismatch samples.

Each case checks every clock against its own reference. Outputs are read in the middle of the
clock, and the reference samples the phases on the rising clk as the logic does. A check that
fails adds one to ``failures``.

- Once ``ready`` is high, ``dac`` equals the last phase sample XORed with the one before.
- ``code`` equals the number of ``dac`` bits of the clock before.
- ``swap`` changes in every clock.
- Every clk edge follows the last by 5 ns, and every clkq edge follows a clk edge of the same
  direction by 2.5 ns, within 1 ps.
- Before ``ready``, ``dac`` holds 3 or 4 bits, alternately.
- ``ready`` rises within 48 clocks of the release and never falls.
- The ring's free-running rate at the final trim lies between 42.9 and 46.9 MHz, and at no trim
  of the search is it above 50 MHz. Each rate comes from the mean interval between the ring's
  transitions while ``run`` is high.

The phases reach the logic 0.25 ps after the ring model changes them. The clocks sit half a
picosecond off the ring model's picosecond grid, so a phase edge never shares a time step with
a sampling edge and the logic and the reference always see the same sample.

Reset test
----------

The reset test runs the gate netlist (``build/synth/lazuli_gate_logic.v``) with the kit's
standard-cell Verilog models, without delays, in Icarus. clk2x runs at 200 MHz, ``rst_n`` is low
from power-up and released at 101.25 ns, and the ring model with a trim-0 rate of 30 MHz feeds
``ph``. From 4 clocks after the release, every one of the 21 output bits is looked at between
each pair of clk2x edges for 60 clocks, and ``x_outputs`` counts the bits that were ever x or z.

Results
-------

The figures below come from ``tclsh tests/logic/run.tcl`` with the model's ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - ``failures``
     - 0
     - 0
   * - ``listed_misses``
     - 4
     - none
   * - ``x_outputs``
     - 0
     - 0
   * - final ring rate, trim-0 rates of 15 to 46 MHz
     - 43.32 to 46.58 MHz
     - 42.9 to 46.9 MHz
   * - highest rate in the search, same cases
     - 48.80 MHz
     - 50 MHz
   * - ``ready`` after the release, every case
     - 15 to 48 clocks
     - 48 clocks

Four cases fail: the rings at 47 MHz on trim 0 (cases 26, 53, 80 and 86). Trim 0 is the lowest
code, so these rings stay at 46.98 to 46.99 MHz, above the band. They stay in the
bench and are listed in ``tests/logic/known_misses``. The bench prints them as
``listed_misses`` and counts every other failure in ``failures``. Every other check passes in
every case.

Before the divider, its copies and swap had their reset, the reset test found 4 unknown bits
(``dac[3]``, ``clk``, ``clkq`` and ``swap``), and the logic never left reset, because the divided
clock stayed unknown.

Planted fault
-------------

``tests/faults/calibration_window.patch`` closes each count window after 7 clocks instead of 8.
On a patched copy the bench counts 227 failures, of which 219 fall outside the listed misses
and make ``failures`` in CI's fault check, and 113 of the 121 cases run above 50 MHz in the
search.
