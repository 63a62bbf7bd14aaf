Floorplan sketch
================

The schematic carries estimated wire loads, so each block is placed on this sketch before it
is drawn. The core is about 320 um by 200 um. The integrator sits in the middle, with the
DAC directly below its virtual grounds and the comparator, carrier and ring to its right. The
logic sits under the ring and the DAC, so the clocks and bits reach both with short routes.
The drawn ring measures 98.4 um by 72.8 um, larger than its place here, and the ring layout
document describes it.

::

    +--------+-------------------------------+-------------+-------------+
    |        |  R_in   C_int, R_z    OTA     |  carrier    |   ring      |
    |  bias  |  (integrator, 140 x 110)      |  + pwm      |  (80 x 50)  |
    | 60x200 |                               |  (60 x 80)  |             |
    |        +-------------------------------+-------------+-------------+
    |        |  DAC, RZ and NRZ (140 x 60)   |  logic and output buffers |
    |        |                               |  (140 x 60)               |
    +--------+-------------------------------+---------------------------+

Nets that cross a block
-----------------------

A net that leaves its block carries 0.2 fF per um of route, placed in the file of the block
that drives it. Every other net carries at least 1 fF. These are estimates. A drawn block
loses its own to the extraction.

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Route (um)
     - Estimate (fF)
   * - vinp, vinn
     - pins to R_in
     - 40
     - 8
   * - xa, xb (virtual grounds)
     - R_in and C_int to the OTA inputs and the DAC outputs
     - 60
     - 12
   * - outp, outn
     - OTA outputs to C_int and R_s
     - 40
     - 8
   * - cp, cn (comparator inputs)
     - R_s to the comparator and the NRZ DAC
     - 80
     - 16
   * - tri
     - carrier to comparator
     - 30
     - 6
   * - pwm
     - comparator to ring
     - 40
     - 8
   * - ph[6:0]
     - ring to logic
     - 60
     - 12
   * - clk, clkq
     - output buffers to the carrier and the DAC, matched routes
     - 120
     - 24
   * - swap, d[6:0]
     - output buffers to the DAC
     - 100
     - 20
   * - run, trim[5:0]
     - output buffers to the ring
     - 60
     - 12
   * - ibp, ibn
     - bias to every block
     - 300
     - 60
   * - vcm
     - bias to the OTA, the carrier and the comparator
     - 200
     - 40
   * - vref
     - pin to bias
     - 20
     - 4
