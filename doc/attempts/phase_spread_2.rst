====================================================
Phase spread, attempt 2: OUTS network and unit trims
====================================================

A retuned network on OUTS (Lsec 2.6 nH, the two resistors with a 5.1 pF
block, 0.27 pF from OUTS to VSS after extraction) and a tank trim per unit: a
1 x 1 um MIM from OUTP through a 2 um switch to the unit's own gate line,
which keeps the trim on the tank while the unit is off. This attempt is the
one built. The table below gives ``signoff sim signoff/vglna.toml rf`` on the
extracted core (Changes for margin, Section 9). The spread is at 2.40, 2.44
and 2.48 GHz.

========  =====  =====  ======  ====  ==================
Corner    Range  Rise   S11     K     Spread (deg)
          (dB)   (dB)   (dB)
========  =====  =====  ======  ====  ==================
tt        10.37  0.932  -11.44  11.4  8.0 / 7.6 / 7.2
ss_hot    9.37   0.922  -11.72  16.8  12.5 / 14.0 / 15.4
ss_cold   10.30  0.556  -10.68  12.7  9.3 / 10.9 / 12.4
ff_hot    10.30  1.324  -12.21  10.1  14.1 / 14.3 / 14.5
ff_cold   10.84  0.772  -10.19  7.7   14.2 / 14.5 / 14.7
========  =====  =====  ======  ====  ==================

The spread at 2.44 GHz is 7.6 degrees at tt against 5 and 14.5 degrees at
ff_cold against 10, with every binding row and margin aim kept. The tank's
phase slope at 2.44 GHz is about four times steeper at ss than at ff, so a
C_P change of 2 percent moved ss_hot's spread one way and ff_cold's the other
(14.8 and 15.0 degrees, or 10.8 and 15.7 degrees). No single trim holds both
ends.
