Model sweeps
============

These tables come from the real-number model, run by the make targets named in each
section. They are not part of CI. Each point is one 2^15-clock record of a tone at bin 65
(198 kHz), with the input noise estimated from the .noise spectrum of the same corner.

Window offset
-------------

Made by ``make model-window`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).
The fitted window's charge already sits 0.109 ns after the carrier minimum, and
the offset in the table is added to it.

==================  ==========  ============
Window offset (ns)  SNDR (dB)   Tone (dBFS)
==================  ==========  ============
-0.2                69.08       -3.08
-0.1                68.81       -3.08
0                   67.25       -3.08
0.1                 65.46       -3.08
0.2                 63.55       -3.08
==================  ==========  ============

Clock duty
----------

Made by ``make model-duty`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).

==========  ==========  ============
clk2x duty  SNDR (dB)   Tone (dBFS)
==========  ==========  ============
0.48        68.88       -3.08
0.49        68.17       -3.08
0.50        67.25       -3.08
0.51        66.31       -3.08
0.52        65.42       -3.08
==========  ==========  ============

Input level
-----------

Made by ``make model-levels`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).

============  ==========  ============
Input (dBFS)  SNDR (dB)   Tone (dBFS)
============  ==========  ============
-60           14.93       -59.92
-50           24.29       -50.03
-40           34.29       -40.07
-30           44.85       -30.08
-20           54.48       -20.08
-10           64.30       -10.08
-6            66.79       -6.08
-3            67.25       -3.08
-2            67.13       -2.08
-1            66.84       -1.08
0             66.99       -0.08
============  ==========  ============
