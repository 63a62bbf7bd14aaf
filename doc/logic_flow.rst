Logic flow
==========

The converter logic is placed and routed with the stock OpenROAD flow scripts of the machine
image (``$FLOW_HOME``, platform ihp-sg13g2) on sg13g2_stdcell. The flow synthesises the
SystemVerilog with Yosys and ``read_slang``, repairs timing at the slow and fast Liberty corners
together, and routes with no router violation. The routed logic is then timed again at each
corner on its own, with the extracted parasitics and a 5 % derate, and those reports give the
figures.

Running the flow
----------------

Run the whole flow from the project's root:

    make flow

``make flow`` runs ``tclsh scripts/flow.tcl``. The script deletes ``build/flow`` and runs the flow's
stages (synth, floorplan, place, cts, route, finish and drc) one at a time on one thread, with
the settings in ``flow/config.mk``. It then opens the routed logic once at each Liberty corner
and writes the timing reports. It prints each stage as it starts and the figures at the end.
Set ``FLOW_WORK`` to build somewhere else. The run takes about 9.5 minutes of one core, of
which detailed routing takes 7.

Every figure is read from the reports of the same run. A missing, empty or unreadable report
stops the script with a non-zero exit, and no figure is printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
   * - ``violations``
     - the detailed router's last violation count plus the markers of KLayout's DRC
       (``route_violations`` and ``drc_violations``)
     - 0
   * - ``setup_slack_ns``
     - worst setup or recovery slack at the slow and fast corners, the clkq window aside
     - at least 0
   * - ``hold_slack_ns``
     - worst hold or removal slack at the slow and fast corners, the clkq window aside
     - at least 0
   * - ``clkq_skew_ns``
     - largest offset of a clkq edge from 2.5 ns after the clk edge before it, at the ports
     - at most 0.1

In CI the script runs as the ``flow`` bench of ``signoff/lazuli_gate.toml`` inside ``signoff run``.
The bench has no corners of its own, because the script times both Liberty corners itself.
The report readers in ``scripts/lib/flow_reports.tcl`` are tested by ``make test``.

Constraints
-----------

The constraints are in ``constraints/lazuli_gate_logic.sdc``. Every cell and net is derated by
5 % (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - Clock
     - Defined on
     - Period
     - Use
   * - ``clk2x``
     - port clk2x
     - 5 ns
     - divider, clkq register
   * - ``clk``
     - ``clock_root/X``
     - 10 ns (clk2x divided by two)
     - sampling, calibration, outputs
   * - ``clk_out``
     - port clk (forwarded, once the tree is built)
     - 10 ns
     - reference for the clkq window

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Load
   * - ``ph[6:0]``
     - false path
     - driven by sg13g2_buf_4
   * - ``rst_n``
     - false path
     - driven by sg13g2_buf_4
   * - ``dac[6:0]``, ``swap``
     - output delay 7.5 ns max, 0 ns min, against ``clk``
     - 25 fF
   * - ``trim[5:0]``, ``run``
     - as ``dac``
     - 15 fF
   * - ``code[2:0]``, ``ready``
     - as ``dac``
     - 10 fF
   * - ``clk``, ``clkq``
     - clkq within 2.4 to 2.6 ns of each ``clk_out`` edge
     - 30 fF

The ring phases are asynchronous to the clock and are sampled on purpose, so they carry no
timing. The reset is asynchronous and its release passes through the two-stage synchroniser, so
the port carries none either. The synchronised reset is timed like any other net (recovery and
removal).

Every output must settle within 2.5 ns of the ideal clk edge, because the DAC takes ``dac`` and
``swap`` when clkq rises a quarter period after clk. The loads are the floorplan's route
estimates with the input gates of the next block added.

The RZ window is centred only if clkq follows clk by exactly T/4 = 2.5 ns, within 0.1 ns. The
SDC therefore forwards clk as the clock ``clk_out`` on its port and gives clkq output delays of
+2.4 ns and -2.4 ns against both of its edges. The setup check then fails if clkq is more than
0.1 ns late, and the hold check if it is more than 0.1 ns early. The duty cycle of clk2x moves
clkq by the same amount, and is left to the datasheet's limit.

Flow settings
-------------

The flow's settings follow the platform's known traps.

- The flow repairs at both Liberty corners (``CORNERS = slow fast``) with a hold margin of 50 ps.
- The clock tree keeps the Liberty fanout of 8 (``CTS_CLUSTER_SIZE`` 8, ``CTS_BUF_DISTANCE`` 100).
- Timing repair runs after the tree in ``flow/post_cts.tcl``, with the SDC read again for the
  built tree.
- The tracks sit on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), with a
  routing layer adjustment of 0.3.
- Filling uses no decap cells.

The divided clock's generated clock sits on the output of a kit buffer (``clock_root``) after the
divider, because the tree builder stops on a generated clock at a register's own output. The clk
port is driven by its own copy of the divider (``clock_copy``, a kit flip-flop so that synthesis
cannot merge it), so that clk and clkq each leave a register that drives nothing else.

The drivers of the clk and clkq ports are set by hand after the tree (sg13g2_buf_1 on clk,
sg13g2_buf_2 on clkq) and kept from later repair. The registers' outputs rise slower than they
fall, and this pair left the least skew at both corners.

The forwarded clock is created only once the tree is built, and only with one corner loaded. In
a session with both corners its latency mixes them, so the repair after the tree leaves the clkq
window alone and the window is judged in the one-corner timing at the end.

Both corners use the same parasitics, extracted once with the platform's OpenRCX rules at nominal
RC.

Results
-------

The figures below come from one run of ``signoff sim signoff/lazuli_gate.toml flow --corner tt``
on commit ecc6906, which took 17.2 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - setup slack (ns)
     - 0.747
     - 1.817
     - 0.747
   * - hold slack (ns)
     - 0.292
     - 0.123
     - 0.1234
   * - clkq skew (ns)
     - 0.066
     - 0.026
     - 0.0656
   * - router violations
     -
     -
     - 0
   * - DRC markers
     -
     -
     - 12

The same script on the logic before ``rst_n`` cleared the divider, its copies and swap gave
0.814 ns of setup slack, 0.116 ns of hold slack, 0.083 ns of skew and 11 markers. The CI run of
8bd586f, with the calibration's steps rounded to the nearest code but still summed in seven
bits, gave 0.736 ns, 0.123 ns, 0.065 ns and 11 markers. The twelfth marker of the later run is
the Metal4 coverage rule in 800 um windows.

Every DRC marker is one of the deck's global density rules of a chip: Activ, GatPoly and
Metal1 to Metal5 density over the whole layout, and Metal1 to Metal4 coverage in 800 um
windows. There is no spacing or width marker. The stock flow places no Activ or GatPoly fill,
so the ``violations`` row stays open in ``signoff/pending``.
