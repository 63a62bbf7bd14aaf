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
stages (synth, floorplan, place, cts, route and finish) one at a time on one thread, with
the settings in ``flow/config.mk``. It then fills the block (``scripts/block_fill.py``, see
below) and runs the flow's drc stage on the filled GDS. It opens the routed logic once at each
Liberty corner and writes the timing reports. It prints each stage as it starts and the figures
at the end. Set ``FLOW_WORK`` to build somewhere else. The run takes about 9.5 minutes of one
core, of which detailed routing takes 7, and the block fill adds about 1.5 minutes.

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
- The rows are filled with decap cells (sg13g2_decap_8 and sg13g2_decap_4) before fill cells,
  for their Activ and GatPoly (see Block fill).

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

Block fill
----------

The flow's KLayout deck applies the density rules of a whole chip to the block, over the
block's extent (216.4 um square). The stock flow fills only the metals, so the block fill adds
the rest between the finish and drc stages. It reads ``6_1_merged.gds``, writes
``6_final.gds`` (a rerun starts from the unfilled GDS) and logs to ``6_block_fill.log``.
The fill shapes sit in a cell of their own, ``lazuli_gate_logic_BLOCK_FILL``, on the filler
datatype 22.

- Activ and GatPoly. Activ:filler squares, each crossed by one GatPoly:filler stripe 1.0 um
  wide with a 0.18 um end cap (GFil.j). The square keeps 1.1 um from drawn Activ, GatPoly,
  Cont, pSD, nSD:block and SalBlock, and from the edges of NWell and nBuLay (the larger of
  AFil.c, AFil.c1, AFil.d and GFil.d, GFil.e), 1.1 um from TRANS and the block's edge, and
  1.5 um from PWell:block edges (AFil.i). Squares are 0.42 um apart in y (AFil.b), and stripes
  0.8 um apart (GFil.c). Smaller squares with a stripe (2.0 um) and without (1.2 um) go into
  what the first size leaves.
- Metal1 to Metal5. The flow's filler on these metals is replaced, because its 1.2 um
  spacing cannot reach the middle of the range. Squares of 1.6 to 4.8 um sit 0.42, 0.84 or
  1.26 um apart (MFil.b) and 1.0 um from drawn metal, or the rule's 0.42 um (MFil.c) where 1.0
  um cannot reach the target, with 1.0 to 4.8 um shapes in what is left (MFil.a1, MFil.a2).
- TopMetal1 and TopMetal2 keep the flow's filler.

For each layer the script tries every size and spacing and keeps the fill closest above the
middle of the range (Activ 45 %, metals 47.5 %). The GatPoly rule has only a floor and follows
the Activ fill. Every corner sits on the 5 nm grid. The script stops with a non-zero exit if a
shape leaves its room, if two fill shapes are closer than their rule, or if any density ends
outside its limits, and it checks global density only, so it stops on a block larger than one
800 um window. The rules are those of the SG13G2 Layout Rules (Rev. 0.4), sections 5.6, 5.9,
5.16 to 5.18, 5.22 and 5.25.

.. list-table::
   :header-rows: 1

   * - Layer
     - Limits (%)
     - Before fill (%)
     - After fill (%)
   * - Activ
     - 35 to 55
     - 29.1
     - 45.3
   * - GatPoly
     - at least 15
     - 20.1
     - 24.9
   * - Metal1
     - 35 to 60
     - 30.6
     - 48.1
   * - Metal2
     - 35 to 60
     - 15.4
     - 46.6
   * - Metal3
     - 35 to 60
     - 15.9
     - 48.9
   * - Metal4
     - 35 to 60
     - 25.7
     - 49.4
   * - Metal5
     - 35 to 60
     - 32.3
     - 48.7
   * - TopMetal1
     - 25 to 70
     - 33.4
     - 33.4
   * - TopMetal2
     - 25 to 70
     - 35.0
     - 35.0

The densities come from the fill's log in the CI run of commit 1e1615b. "Before fill" is the
routed block with decap cells and the flow's metal fill. Without decap cells, in a flow bench
run on d36a172, Activ was 21.6 % and GatPoly 13.4 %. The kit's full KLayout deck (its
``run_drc.py``, density, main and maximal rule sets, antenna left out) was run on the filled
and the unfilled block of a flow bench run on d36a172 with decap cells. It gave no marker on
the filled block and only the density markers on the unfilled one, so the fill added none.
That deck is known to flag rule M1.b on decap cells, and on this block it flagged none. The
timing reports read the routed database and its extracted parasitics, not the GDS, so they do
not see the fill's coupling. The metal fill keeps 1.0 um from Metal4 and Metal5 and 0.42 um
from Metal1 to Metal3.

Results
-------

The figures below come from the flow bench of the CI run of commit 1e1615b, which took
13.8 minutes beside the modulator runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - setup slack (ns)
     - 0.618
     - 1.726
     - 0.6175
   * - hold slack (ns)
     - 0.273
     - 0.113
     - 0.1134
   * - clkq skew (ns)
     - 0.074
     - 0.032
     - 0.0737
   * - router violations
     -
     -
     - 0
   * - DRC markers
     -
     -
     - 0

The worst setup path runs from the falling-clk phase sample ``middle`` to ``tally`` in half a
clock. The CI run of 3316426, which still counted from the unsynchronised phases, gave
0.627 ns, 0.124 ns and 0.081 ns. A ``signoff sim`` run of the flow bench on d36a172, before the count on both clk edges,
gave 0.747 ns of setup slack, 0.123 ns of hold slack and 0.066 ns of skew with the block fill
and 0 DRC markers, and the same slacks and skew and 12 markers without the fill, all of them
density rules (Activ, GatPoly and Metal1 to Metal5 density over the whole layout, and Metal1 to
Metal4 coverage in 800 um windows). The decap cells go in after routing and the fill only into
the GDS, so neither moves the timing. The same script on the logic before ``rst_n`` cleared
the divider, its copies and swap gave 0.814 ns of setup slack, 0.116 ns of hold slack,
0.083 ns of skew and 11 markers.
