Ring layout
===========

The gated ring, with its phase buffers, trim and line capacitors, is drawn by one Magic Tcl
script from the kit's device generators. Every transistor is a ``sg13g2::sg13_lv_nmos_draw`` or
``sg13g2::sg13_lv_pmos_draw`` cell and each line capacitor a ``sg13g2::cap_cmim_draw`` cell. The
script places them and wires them with plain rectangles and vias. Nothing is routed by a
general router.

.. image:: ring_layout.png
   :width: 100%

Build the layout and check it::

    make layout
    signoff run signoff/ring.toml

``make layout`` writes ``build/layout/ring.gds`` and the Magic cells beside it, and
``make layout-png`` redraws the picture above from that GDS. The ``ring`` configuration
checks DRC and LVS, extracts the block (capacitance only) and runs the ``ring_start`` bench on
the extracted netlist. LVS compares the layout with ``build/layout/ring_lvs.sp``, which
``make layout`` writes from ``analog/ring.sp`` without its wire estimates. The models
configuration simulates the same extracted ring, matched against the same netlist, so every
ring figure of ``signoff/lazuli_gate.toml`` is an extracted one. Run
``signoff extract signoff/ring.toml ring`` to see the extracted netlist in
``build/extracted/ring.spice`` within seconds.

Floorplan
---------

The block measures 98.4 um by 72.8 um. Four bands are stacked from the bottom: the trim mirror
(the 38-finger diode and the 20-unit base, each split over two rows), the binary trim legs,
the trim control (PMOS mirrors, enable logic, trim switches and both 150 fF line capacitors)
and the stage row on top. Each trim band has an upper and a lower row of devices with a
routing channel between them, and every net that crosses bands runs on Metal4 in the spine at
the block's left edge.

The stage row holds the seven stages in one orientation, 7.2 um apart, with a dummy stage at
each end. The stages are placed in the order 0, 6, 1, 5, 2, 4, 3 from the left, so that no
link spans more than two stage pitches and the closing link from stage 6 to stage 0 is as
short as the others. The start-state leak on n0 sits in a gap of its own between the left
dummy and stage 0. Every starving device takes the same place in its stage, so the fourteen
form one matched group with the dummies at both ends. A dummy has the same devices as a stage,
and Metal1 plates join all their terminals to the rail of their side.

Stage
-----

Each stage is a narrow column with five device positions in each of its NMOS and PMOS rows.
The two rows face each other across a channel that carries only the ring links, and each keeper sits in an outer row beyond
its rail. From the bottom, the column holds the en line, the NMOS keeper, the vss rail with
the nl line above it, the NMOS row, the channel, the PMOS row, the vdd rail with the pl line
above it, the PMOS keeper and the enb line.

.. list-table::
   :header-rows: 1

   * - Column
     - NMOS row
     - PMOS row
     - Gate faces
   * - 1
     - starving device (nl)
     - starving device (pl)
     - rail
   * - 2
     - gating switch (en)
     - gating switch (enb)
     - rail
   * - 3
     - inverter
     - inverter
     - channel
   * - 4
     - buffer input
     - buffer input
     - channel
   * - 5
     - buffer output
     - buffer output
     - channel

Every gate that the ring drives faces the channel, and the bias and enable gates face the
rails, where their lines run. The gated nodes between the starving devices, the switches and
the inverter join on Metal1 bridges at the channel end of their contacts. The ring node stays
within its stage on Metal1 and Metal2: the inverter's drains and the buffer's input gates meet
on one Metal2 strap, and a second strap beside the switch column carries the stage's input.
Both cross the channel, where each meets its link.

The channel has seven Metal3 tracks, 0.7 um apart. The three links take the second, fourth and
sixth, and vss and vdd shields take the others in turn, so each link runs between two shields
and all seven ring nodes carry the same load. The links are assigned greedily from the left,
and the shorter ones are stretched into free room on their track toward the longest one's
length (the two links at the ends of the row span one pitch instead of two). n0 is not
stretched, since it also carries the leak's strap.

The phase buffer's inner node crosses the channel on its own strap and reaches both keepers.
Each phase leaves on a Metal2 strap from the NMOS keeper's gate, past the PMOS keeper's gate,
and climbs on Metal4 to the top edge from the same place in every stage, so the seven phase
exits are equal. Along the top edge the phases therefore follow the stage order.

Lines of the stage row
----------------------

Each supply line runs on Metal3 over its Metal1 rail, tied to it in every stage, with a gap at
each bias via stack. Each bias line runs on Metal4 right above its supply line, so every
enable drop that crosses the rail passes under the supply line and not under the bias line.
A supply shield on Metal1 and Metal2 separates each stage's bias gate from its enable gate. The
enable lines keep 1.8 um clear of the supply lines and end, like every line of the row, at the
last stage.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device contacts, bridges, rails, dummy plates
   * - Metal2
     - straps across the channel, gate drops to the lines, shields between gate columns
   * - Metal3
     - links and their shields, supply and enable lines of the stage row, trim band tracks,
       port pins of the inputs
   * - Metal4
     - bias lines of the stage row, the spine, phase outputs
   * - Metal5, TopMetal1
     - bottom and top plates of the line capacitors

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - vdd, vss
     - Metal3, left end of the stage row's supply lines
   * - gate, run, trim0 to trim5, ibp
     - Metal3, left end of their tracks in the trim control band
   * - ibn
     - Metal3 stub at the right edge, which reaches no device (the ring does not use ibn)
   * - ph0 to ph6
     - Metal4, top edge, in the order ph0, ph6, ph1, ph5, ph2, ph4, ph3 from the left

Results
-------

The block measures 7,164 um2 (signoff), and ``signoff run signoff/ring.toml`` passes DRC
(the kit's KLayout deck), LVS, the extraction, its planted fault and its one row: the
free-running rate at trim 0 where the calibration starts (at most 50 MHz) reads 19.6 MHz at
tt, 15.5 at slow_hot, 18.1 at slow_cold and 26.2 at fast_cold. Magic's extraction puts this
wiring on the stage row's nets:

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring (fF, extracted)
   * - ring nodes n0 to n6
     - 6.78 to 6.94
   * - buffer inner nodes
     - 2.58 to 2.68
   * - phase outputs, inside the block
     - 4.13 to 4.55
   * - gated nodes beside the inverters (dn, dp)
     - 0.45, 0.72
   * - gated nodes beside the starving devices (mn, mp)
     - 0.16 to 0.17
   * - en, enb
     - 20.7, 27.0

The shields add about 2 fF to each ring node. Without them the nodes carried 4.4 to 5.3 fF,
but the coupling between neighbouring links loaded the stages unequally.

``signoff sim signoff/lazuli_gate.toml ring --samples 0`` runs the ``ring`` bench on the
extracted ring at each row's corners, with the bench's 200 ns free run:

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - inl_pct
     - 0.206
     - 0.439
     - 0.246
     - 0.268
     - 0.5
   * - freq_mhz at trim 20
     - 37.30
     - 28.04
     - 31.64
     - 51.35
     -
   * - freq_mhz at trim 0
     - 19.63
     - 15.53
     - 18.09
     - 26.25
     -
   * - freq_mhz at trim 63
     - 65.20
     - 46.01
     - 50.43
     - 93.12
     -

The same run gives 28.16 MHz at trim 0 on fast silicon at -40 C and 1.08 V (at most 50) and
51.80 MHz at trim 63 on slow silicon at 85 C and 1.32 V (at least 42.9). Trim 63 at slow_hot
now clears the calibrated band's 42.9 MHz floor, where the earlier stage row reached only
36.5 MHz. The INL that remains is mostly the error of each stop, which depends on where in a
transition the ring stops and moves by about 0.1 % of full scale with small changes of the
rate. The schematic gives 0.36 % at slow_hot in the same bench.

One run of the modulator at slow_hot with the drawn ring and the first start table gave an
error_pct of 0.78 % (within 1.5 %), but the calibration ended at trim 53 with the ring at
42.45 MHz, under the band's 42.9 MHz. The drawn ring at slow_hot follows the trim units to about
the power 0.77 (15.5 MHz at trim 0, 46.0 MHz at trim 63), while the calibration's table and
steps assume 0.852, as on the schematic, and its trim-0 count of 17 lay below the table. With
the table extended down to a count of 16, ``signoff sim signoff/lazuli_gate.toml modulator
--samples 0`` calibrated the drawn ring to 44.85 MHz at tt (trim 30), 42.89 MHz at slow_hot
(trim 55), 44.58 MHz at slow_cold (trim 47) and 45.41 MHz at fast_cold (trim 15), so slow_hot
still stops 0.01 MHz short of the band.

The drawn ring was also run outside CI at the crossed corners, with the bursts of the
``ring`` bench and signoff's header (capacitance only). Its INL is 0.24 % on ss silicon with
bcs passives at -40 C and 1.08 V, 0.33 % there at 1.32 V, 0.18 % on ff silicon with wcs
passives at 85 C and 1.08 V, and 0.29 % there at 1.32 V.

Planted fault
-------------

``tests/faults/ring_phase_labels.patch`` labels the phase pins on the exits from left to right,
as if the stages stood in index order. Only ph0 then lands on its own stage, and signoff's LVS
reports the ring nodes wired differently (``signoff run signoff/ring.toml --only faults``).
