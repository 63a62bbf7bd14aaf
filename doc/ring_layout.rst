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
configuration still simulates the schematic with its estimates, because the drawn ring is
too slow for the calibration at the slow corners (see Results). Run
``signoff extract signoff/ring.toml ring`` to see the extracted netlist in
``build/extracted/ring.spice`` within seconds.

Floorplan
---------

The block is made of four bands stacked from the bottom: the trim mirror (the 38-finger diode
and the 20-unit base, each split over two rows), the binary trim legs, the trim control (PMOS
mirrors, enable logic, trim switches and both 150 fF line capacitors) and the stage row on top.
The stage row holds the seven stages in one orientation, with a dummy stage at each end whose
PMOS terminals all sit on vdd and NMOS terminals on vss.

The stages are placed in the order 0, 6, 1, 5, 2, 4, 3 from the left, so that no link between
stages spans more than two stage pitches and the closing link from stage 6 to stage 0 is as
short as the others. The start-state leak on n0 sits at the end of the left dummy, next to
stage 0. Every starving device takes the same place in its stage, so the fourteen form one
matched group with the dummies at both ends.

Each phase leaves the top edge on Metal4, straight up from its stage's NMOS output contact, so
the seven phase routes inside the block are equal. Along the top edge the phases therefore
follow the stage order.

Each band has a substrate rail at its foot, an upper row of devices, a routing channel, a lower
row and a second rail at its head (an n-tap in the n-well where the upper row is PMOS).

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device contacts, gate wires, rails, bridges between series devices of one row
   * - Metal2
     - straps from the upper row down to the channel
   * - Metal3
     - channel tracks, one net each, and the port pins of the inputs
   * - Metal4
     - straps from the lower row up to the channel, nets that cross bands (the spine at the
       left edge), phase outputs
   * - Metal5, TopMetal1
     - bottom and top plates of the line capacitors

The channel tracks are assigned greedily, longest net first, with three exceptions in the
stage row. The seven ring nodes run on three tracks of their own, each between two supply
tracks (a second vdd and vss track serve as shields), and every node's track is stretched
toward the longest one's length, so that all stages drive the same wire. The bias lines pl
and nl take the two lowest tracks, no bias line runs beside en, enb, gate, run or eo in any
band, and en never runs beside enb. Every phase takes the stage row's top track.

Each device's contact beside its gate strap takes the quiet side (supply or gated node), so a
stage's input and output straps never run next to each other. Nets that only join
neighbouring contacts of one row, such as the gated nodes between the starving devices, the
switches and the inverter, are joined on a Metal1 bridge just off the pad line and never
enter the channel. The PMOS and NMOS of each position in a stage share one column.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - vdd, vss
     - Metal3, left end of the stage row's supply tracks
   * - gate, run, trim0 to trim5, ibp
     - Metal3, left end of their tracks in the trim control band
   * - ibn
     - Metal3 stub at the right edge, which reaches no device (the ring does not use ibn)
   * - ph0 to ph6
     - Metal4, top edge, in the order ph0, ph6, ph1, ph5, ph2, ph4, ph3 from the left

Phase buffer
------------

The phase buffer is drawn by its own procedure, ``phase_buffer``, which returns the buffer's
upper (PMOS) and lower (NMOS) device lists for one stage. To draw a different buffer, change
that procedure alone. A device is given as its type, total width, length, finger count and the
nets of its left contact, gate and right contact, and the channel takes any new internal net
without further changes. The phase leaves the block on Metal4 from every NMOS contact of the
ph net, so keep the buffer's output on one NMOS contact.

Results
-------

With the keeper in every phase buffer the block measures 15,298 um2 (signoff), against 80 um
by 50 um in the floorplan sketch, and ``signoff run signoff/ring.toml`` passes DRC, LVS, the
extraction and its one row. The figures below were taken before the keeper, on a block of
9,791 um2 with plain phase buffers, where DRC (the kit's KLayout deck) found no error and LVS
matched 98 devices and 19 pins after the dummies were dropped. Magic's extraction puts 11.4 to 13.3 fF of wiring on
each ring node (1 fF in the schematic's estimates), 3.9 to 4.1 fF on each buffer's inner node,
2.7 to 2.9 fF on each phase output and about 1 fF on each gated node.

``signoff run signoff/ring.toml`` passes: its one row, the free-running rate at trim 0 where
the calibration starts (at most 50 MHz), reads 15.9 MHz at tt, 12.4 at slow_hot, 14.4 at
slow_cold and 21.7 at fast_cold.

The ``ring`` bench gives these figures with the drawn ring (capacitance only) and with the
schematic, both with the bench's 200 ns free run. The tt column of the drawn ring comes from
``signoff sim signoff/lazuli_gate.toml ring --corner tt``. The other corners and the
schematic come from single runs of the same deck with signoff's corner header.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn, tt
     - Schematic, tt
     - Drawn, slow_hot
     - Drawn, slow_cold
     - Drawn, fast_cold
   * - inl_pct (limit 0.5)
     - 0.171
     - 0.252
     - 0.609
     - 0.651
     - 0.155
   * - freq_mhz at trim 20
     - 30.05
     - 47.33
     - 22.31
     - 25.08
     - 41.91
   * - freq_mhz at trim 0
     - 15.93
     - 24.98
     - 12.40
     - 14.38
     - 21.67
   * - freq_mhz at trim 63
     - 52.37
     - 82.93
     - 36.55
     - 39.98
     - 75.71

The drawn ring runs about 35 % slower than the schematic, because its nodes carry ten times
the estimated wiring. Trim 63 reaches only 36.5 MHz at slow_hot and 40.0 MHz at slow_cold
(41.4 MHz on ss with wcs passives at 85 C and 1.32 V), below the 42.9 MHz floor of the
calibrated band, so the calibration cannot reach its band there. At trim 0 on ff with bcs
passives at -40 C and 1.08 V the ring runs 22.9 MHz (at most 50). The
INL meets its limit at tt and fast_cold and misses it at both slow corners. A compact stage,
whose inverter and buffer share diffusion and whose ring nodes stay on Metal1 and Metal2
within the stage, is needed before the modulator is run with the drawn ring. A larger trim
unit alone does not do it: with the keeper buffers and a 26-finger trim diode (1.46 times the
trim current), a lab run of the calibration alone ended at 37.1 MHz (trim 62) at slow_hot,
38.7 MHz (trim 55) at slow_cold and 42.3 MHz (trim 34) at tt.

Planted fault
-------------

``tests/faults/ring_phase_labels.patch`` labels the phase pins on the exits from left to right,
as if the stages stood in index order. Only ph0 then lands on its own stage, and signoff's LVS
reports the ring nodes wired differently (``signoff run signoff/ring.toml --only faults``).
