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
-0.2                70.15       -3.08
-0.1                69.19       -3.08
0                   67.73       -3.08
0.1                 65.64       -3.08
0.2                 63.85       -3.08
==================  ==========  ============

Clock duty
----------

Made by ``make model-duty`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).

==========  ==========  ============
clk2x duty  SNDR (dB)   Tone (dBFS)
==========  ==========  ============
0.48        69.51       -3.08
0.49        68.85       -3.08
0.50        67.73       -3.08
0.51        66.63       -3.08
0.52        65.66       -3.08
==========  ==========  ============

Input level
-----------

Made by ``make model-levels`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).

============  ==========  ============
Input (dBFS)  SNDR (dB)   Tone (dBFS)
============  ==========  ============
-60           14.70       -59.98
-50           24.52       -50.06
-40           34.71       -40.07
-30           44.87       -30.08
-20           54.34       -20.08
-10           64.26       -10.08
-6            67.02       -6.08
-3            67.73       -3.08
-2            68.15       -2.08
-1            67.79       -1.08
0             67.42       -0.08
============  ==========  ============
