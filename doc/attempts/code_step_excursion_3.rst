========================================================
Code-step excursion, attempt 3: leave pull-down per line
========================================================

The drivers of attempt 2 with a PMOS leave pull-down on each line, switched by
the first stage's output inverted, which helps a falling line out of the
units' conduction near VDD and is off below about 1.1 V, and with unequal
pull-downs on bits 0 to 3 so that the lines falling together on a carry reach
the trims' re-attach point one after another. This attempt is the one built.
The table below gives the worst excursion and the longest settling over the
six steps of the dynamic bench, from ``signoff sim signoff/vglna.toml
dynamic`` on the extracted core (Changes for margin, Section 10).

========  ==============  =============
Corner    Excursion (dB)  Settling (ns)
========  ==============  =============
tt        0.78            37
ss_hot    1.10            82
ss_cold   1.10            53
ff_hot    0.54            29
ff_cold   0.88            24
========  ==============  =============

The row stays missed at the ss corners. With the gate lines driven from ideal
sources, the level with every trim off the tank and the code-16 units on lies
1.01 dB below code 16 at ss_hot and 0.98 dB at ss_cold, and the envelope
follows such a level within about 1 ns. A trim is released at VDD - Vt of its
switch, before its unit conducts, so driver timing alone cannot bring the ss
corners under 1 dB (Design failures, note 13).
