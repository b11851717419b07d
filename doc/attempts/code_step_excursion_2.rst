=================================================
Code-step excursion, attempt 2: slow first stages
=================================================

The drivers of attempt 1 with longer first stages (L = 1.6 and 1.73 um) and
slower output pull-downs (0.51 um a finger at L = 5.6 um), so that a falling
line passes the trims' re-attach point slowly. The table below gives the worst
excursion and the longest settling over the six steps of the dynamic bench,
from ``signoff sim signoff/vglna.toml dynamic`` on the extracted core
(Changes for margin, Section 10).

========  ==============  =============
Corner    Excursion (dB)  Settling (ns)
========  ==============  =============
tt        0.81            34
ss_hot    1.12            77
ss_cold   1.13            49
ff_hot    0.58            29
ff_cold   0.89            24
========  ==============  =============

The row is met at tt and ff and missed at both ss corners.
