=======================================================
Code-step excursion, attempt 1: drivers scaled to lines
=======================================================

Gain-bit drivers with their output stages scaled to their lines (2^k fingers
of 0.34 pF) and made before broken, so that a falling line holds VDD until
the rising lines are near it. The dynamic bench steps the code 0 to 31, 15 to
16 and 7 to 8 and back under a -50 dBm tone, the pins switched together
through 1 kohm with 100 ps edges. The table below gives the worst excursion
beyond the two codes' levels and the longest settling to 0.1 dB over the six
steps, from ``signoff sim signoff/vglna.toml dynamic`` on the extracted core
(Changes for margin, Section 10).

========  ==============  =============
Corner    Excursion (dB)  Settling (ns)
========  ==============  =============
tt        1.04            25
ss_hot    1.20            39
ss_cold   1.30            32
ff_hot    0.88            22
ff_cold   1.47            18
========  ==============  =============

The row of at most 1 dB is missed at every corner but ff_hot. With minimum
inverters the 15-to-16 step had jumped 7.4 to 10.3 dB on the schematic.
