Model sweeps
============

These tables come from the real-number model, run by the make targets named in each
section. They are not part of CI. Each point is one 2^15-clock record of a tone at bin 65
(198 kHz), with the input noise estimated from the .noise spectrum of the same corner.

Window offset
-------------

Made by ``make model-window`` at tt, with the parameters that the ``model``
bench fitted at that corner and its noise sequence (seed 1).

==================  ==========  ============
Window offset (ns)  SNDR (dB)   Tone (dBFS)
==================  ==========  ============
0                   68.02       -3.08
0.1                 65.51       -3.08
0.2                 63.98       -3.08
==================  ==========  ============
