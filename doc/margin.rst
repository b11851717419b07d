==================
Changes for margin
==================

The first whole circuit met every binding row at the five corners on the
schematic, but with a range of 8.06 dB and a noise-figure rise of 1.49 dB at
ss_hot, before any layout capacitance. The margin aims before drawing are a
range of at least 8.5 dB, a rise of at most 1.35 dB and S11 of at most -9 dB
at every corner, with the smallest step at least 0.03 dB. This page records
each change made for that margin, with its figures before and after at every
corner.

Every figure comes from the ``rf`` bench on the schematic. The committed
states were run by ``signoff sim signoff/vglna.toml rf``. The attempts that
were not kept were run on copies of the circuit with one or two values
changed, through the same bench, and none of those copies is committed.

1. Starting point
=================

The landed circuit had M2 of 3 fingers, C_P of 1.17 pF, Lpri 3.1 nH,
Lsec 1.1 nH and cascode fingers of L = 0.15 um. Before any change the gain-bit
drivers were moved into their own block (``vglna_gates``) and the buffer's
bias into the buffer, so that the core holds only NMOS, MIM and res_high_po.
The rf bench at tt gave the same figures after the split to the last printed
digit; the 10 fF wire estimates then added on the five driver outputs moved
S21 by 0.008 dB. The figures of the landed circuit are given in the table
below (peak is the code-0 peak of S21).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Peak (GHz)
   * - tt
     - 25.44
     - 8.82
     - 0.075
     - 2.16
     - 1.19
     - -13.1
     - 11.5
     - 2.410
   * - ss_hot
     - 20.34
     - 8.06
     - 0.111
     - 2.67
     - 1.49
     - -16.1
     - 18.7
     - 2.304
   * - ss_cold
     - 21.86
     - 8.30
     - 0.104
     - 1.77
     - 1.08
     - -17.1
     - 16.2
     - 2.301
   * - ff_hot
     - 24.65
     - 10.51
     - 0.097
     - 2.45
     - 1.27
     - -10.2
     - 8.35
     - 2.517
   * - ff_cold
     - 27.33
     - 10.85
     - 0.085
     - 1.64
     - 0.83
     - -10.4
     - 7.28
     - 2.509

2. Attempts
===========

Three ways were tried before one met the aims. Each line of the table below
gives the worst range and the worst rise over the five corners, with the
corner where each fell.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Copy
     - Worst range (dB)
     - Worst rise (dB)
     - Worst S11 (dB)
   * - 1a. M2 of 2 fingers, C_P 1.17 pF
     - 7.71 (ss_hot)
     - 1.35 (ss_hot)
     - -10.2
   * - 1b. M2 of 2 fingers, C_P 1.06 pF
     - 7.92 (ss_hot)
     - 1.24 (ss_hot)
     - -10.1
   * - 1c. M2 of 2 fingers, C_P 0.97 pF
     - 9.13 (ss_hot)
     - 1.35 (ff_hot)
     - -10.1
   * - 2a. 1a with cascodes of L = 0.30 um, Lsec 0.8 nH, C_P 1.10 pF
     - 7.60 (ss_hot)
     - 1.44 (ss_hot)
     - -11.1
   * - 2b. 1a with cascodes of L = 0.30 um, Lsec 0.7 nH, C_P 1.10 pF
     - 8.07 (ss_hot)
     - 1.63 (ss_hot)
     - -11.1
   * - 2c. 1a with cascodes of L = 0.25 um, Lsec 0.85 nH, C_P 1.10 pF
     - 7.86 (ss_hot)
     - 1.40 (ss_hot)
     - -10.8
   * - 3a. 1a with Lpri 3.6 nH, Lsec 1.15 nH, C_P 0.84 pF
     - 9.02 (ss_hot)
     - 1.31 (ff_hot)
     - -10.1
   * - 3b. 1a with Lpri 4.0 nH, Lsec 1.28 nH, C_P 0.73 pF
     - 9.07 (ss_hot)
     - 1.23 (ff_hot)
     - -10.1
   * - 3c. 1a with Lpri 4.5 nH, Lsec 1.40 nH, C_P 0.62 pF
     - 9.21 (ss_hot)
     - 1.18 (ss_hot)
     - -10.1
   * - 3d. 1a with Lpri 5.0 nH, Lsec 1.70 nH, C_P 0.52 pF
     - 8.99 (ss_hot)
     - 1.00 (ss_hot)
     - -9.7
   * - 3e. 1a with Lpri 6.0 nH, Lsec 2.0 nH, C_P 0.40 pF
     - 8.96 (ss_hot)
     - 0.91 (ss_hot)
     - -9.2

Tuning alone (1a to 1c) moves the worst case between ss_hot and ff_hot and
meets the range aim only with the tank tuned high, where the rise at ff_hot
stays at 1.35 dB. Longer cascodes (2a to 2c) trade range for rise along the
same line as Lsec does, so they buy nothing. A larger primary (3a to 3e) is
the lever that works: at code 15 the tank's loss and the buffer add noise at
OUTP in proportion to the square of the range, and a larger Lpri raises the
tank's impedance (Q w0 Lpri) and the gain to OUTP against it. At 6 nH the
input match at code 0 starts to suffer (Section 4), so 5 nH was kept.

3. Change 1: M2 of 2 fingers, Lpri 5.0 nH, Lsec 1.6 nH, C_P 0.52 pF
=====================================================================

M2 of 2 fingers gives alpha = 15, so M2 carries 0.25 mA at code 15 and its
noise, the largest part of F - 1 there, falls. The tank of 5 nH is tuned so
that the code-0 peak sits at 2.52 GHz at ss_hot and 2.71 GHz at ff_hot, the
best worst case of the two, and Lsec was set between range and rise. The
figures after the change are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Peak (GHz)
   * - tt
     - 24.72
     - 10.40
     - 0.088
     - 2.19
     - 0.99
     - -11.1
     - 5.17
     - 2.624
   * - ss_hot
     - 24.99
     - 9.28
     - 0.080
     - 2.67
     - 1.08
     - -10.8
     - 7.74
     - 2.525
   * - ss_cold
     - 26.89
     - 9.86
     - 0.072
     - 1.78
     - 0.80
     - -9.7
     - 6.40
     - 2.517
   * - ff_hot
     - 23.40
     - 10.46
     - 0.091
     - 2.49
     - 1.08
     - -10.0
     - 4.42
     - 2.713
   * - ff_cold
     - 26.21
     - 10.73
     - 0.085
     - 1.67
     - 0.69
     - -10.3
     - 3.77
     - 2.696

Every aim was met. The crossing of ff devices with the MIMs high then gave
S11 of -6.4 dB at code 0 (Section 4).

4. Change 2: cascodes of L = 0.2 um, Lg 11.6 nH, Lsec 1.35 nH, C_P 0.54 pF
===========================================================================

At code 0 only M2 holds X, and the tank shows through it at X as about
Z_L/(gm2 ro2). M1's Cgd turns that swing into extra gate capacitance, so the
input turns inductive at code 0, most with ff devices and the MIMs high
(ff_rchigh, 1.98 V, -40 C): S11 was -6.4 dB at 2.48 GHz, with 45 + j52 ohm.
A copy with OUTP held at AC ground gave -14.3 dB at the same point, which
confirms the path. Cascode fingers of L = 0.2 um double gm ro, Lg was lowered
to centre the match between code 0 (inductive at the top of the band) and
code 15 (capacitive at the bottom), and Lsec and C_P were reset for range
and rise. The figures after the change are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Peak (GHz)
   * - tt
     - 24.30
     - 10.27
     - 0.105
     - 2.21
     - 1.05
     - -11.7
     - 6.78
     - 2.635
   * - ss_hot
     - 25.00
     - 9.15
     - 0.096
     - 2.71
     - 1.19
     - -12.9
     - 10.4
     - 2.515
   * - ss_cold
     - 27.19
     - 9.98
     - 0.092
     - 1.78
     - 0.83
     - -11.8
     - 8.42
     - 2.511
   * - ff_hot
     - 22.18
     - 9.96
     - 0.107
     - 2.55
     - 1.19
     - -9.5
     - 5.59
     - 2.769
   * - ff_cold
     - 25.20
     - 10.50
     - 0.106
     - 1.68
     - 0.71
     - -9.8
     - 4.50
     - 2.767

S11 at ff_rchigh became -8.96 dB. The rise at tt grew from 0.99 to 1.05 dB,
so the stretch row at typical (at most 1.0 dB) is missed again.

5. Change 3 on the extracted core: damping, Lsec 1.30 nH, C_P 0.52 pF, Lg 11.15 nH
==================================================================================

The first extraction of the drawn core (Change 2 values, no damping) gave the
figures in the table below (rf at the five corners, extracted core). K fell
below 1 at three corners (failure note 8), and the range at ss_hot fell to
8.44 dB because the extracted coupling raised k_eff.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Peak (GHz)
   * - tt
     - 24.58
     - 9.44
     - 0.092
     - 2.25
     - 1.01
     - -11.6
     - -6.29
     - 2.602
   * - ss_hot
     - 25.41
     - 8.44
     - 0.081
     - 2.80
     - 1.17
     - -10.7
     - 3.89
     - 2.485
   * - ss_cold
     - 27.58
     - 9.30
     - 0.076
     - 1.83
     - 0.83
     - -9.7
     - -7.46
     - 2.484
   * - ff_hot
     - 22.33
     - 9.09
     - 0.097
     - 2.58
     - 1.12
     - -11.4
     - -7.52
     - 2.728
   * - ff_cold
     - 25.38
     - 9.68
     - 0.096
     - 1.69
     - 0.68
     - -11.8
     - 3.16
     - 2.728

The damping network on OUTS (1 kohm and 0.2 pF) was added to the load block
and drawn, Lsec was lowered to 1.30 nH and C_P to 0.52 pF for the range at
ss_hot, and the gate coil was lowered to 11.15 nH because the extracted input
network left S11 at -7.75 dB in the ff crossing with the MIMs high (failure
note 9). The figures after the change, from ``signoff sim signoff/vglna.toml
rf`` on the extracted core, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Peak (GHz)
   * - tt
     - 23.86
     - 9.81
     - 0.099
     - 2.21
     - 1.09
     - -11.6
     - 5.37
     - 2.637
   * - ss_hot
     - 24.58
     - 9.01
     - 0.090
     - 2.75
     - 1.24
     - -12.8
     - 8.05
     - 2.521
   * - ss_cold
     - 26.77
     - 9.85
     - 0.086
     - 1.79
     - 0.88
     - -11.6
     - 6.58
     - 2.520
   * - ff_hot
     - 21.80
     - 9.41
     - 0.102
     - 2.54
     - 1.22
     - -9.6
     - 4.57
     - 2.764
   * - ff_cold
     - 24.87
     - 9.99
     - 0.101
     - 1.66
     - 0.73
     - -10.0
     - 3.76
     - 2.764

On the extracted core every margin aim holds: the range is at least 9.01 dB,
the rise at most 1.24 dB and S11 at most -9.6 dB.

6. Second generation: five bits on the schematic
================================================

The second generation has 31 steering units of one finger under five bits,
with M2 of two fingers, so alpha is code/2 and the minimum-gain code is 31.
Until the new core is drawn, the core's blocks carry estimated wire loads
taken from the first core's extraction (125 fF from X to OUTS, 137 fF from G
to RFG, 30 fF on OUTP and 15 fF a finger on each gate line). The margin aims
stay those of the first release, with the smallest step held at a third of
the smallest ideal step of the new law (0.011 dB). The figures in this section
and the next come from the ``rf`` and ``bias`` benches of the five-bit
schematic (``signoff sim signoff/vglna.toml rf --schematic``). The table below
gives the starting point. I0 and I31 are M1's current at codes 0 and 31, and
the change is their difference over I0. The phase spread is that of S21 over
the 32 codes at 2.44 GHz, and the headroom is X less S less an estimate of
M1's saturation voltage, least over the codes.

========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========
Corner    I0     I31    Change  Range  NF    Rise   S11     K     Phase  Headroom
          (mA)   (mA)   (%)     (dB)   (dB)  (dB)   (dB)          (deg)  (V)
========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========
tt        3.841  4.352  13.30   10.04  2.22  1.087  -10.28  5.44  31.8   0.612
ss_hot    3.667  4.068  10.93   9.21   2.74  1.224  -12.09  8.22  34.5   0.389
ss_cold   3.531  3.916  10.89   10.09  1.78  0.864  -12.91  6.71  31.2   0.435
ff_hot    4.391  5.192  18.25   9.67   2.56  1.232  -8.51   4.57  31.5   0.780
ff_cold   4.373  5.109  16.83   10.27  1.67  0.743  -8.90   3.75  29.9   0.831
========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========

Every aim but S11 at the ff corners holds, and M1's current moves 11 to
18 percent with the code (Design failures, note 11).

7. Change 4: M1 and MB1 at L = 0.25 um, no gate-source MIM, Lg 15.3 nH
======================================================================

M1 became 40 fingers of 3 um at L = 0.25 um and MB1 one such finger, the
gate-source MIM was removed, the gate coil went to 15.3 nH and the
degeneration coil to 0.12 nH, and the buffer's copy of the reference followed
MB1. Three sizes were tried, each with the coils retuned, as the table below
gives. Attempts 1 and 3 ran on copies of the circuit.

=====================================  ================================================
Attempt                                Result
=====================================  ================================================
1: L = 0.30 um, 40 x 4 um, no MIM      change 3.4 percent at tt, but rise 1.74 to
                                       2.13 dB and S11 -8.6 dB with Lg 10 to 11.15 nH
2: L = 0.25 um, 40 x 3 um, no MIM      kept, with Lg 15.3 nH and Ldeg 0.12 nH
3: L = 0.25 um, 40 x 2.5 um, no MIM    rise 1.40 dB and S11 -8.5 dB at ff_hot
=====================================  ================================================

The table below gives attempt 2 at every corner. The change now holds within
5 percent everywhere, the range grows by 0.5 to 1.2 dB, and S11 improves at
the ff corners. The noise figure at code 0 rises by about 0.5 dB, from the
larger gate coil's loss, and the rise at ff_hot comes to 1.33 dB, close to
its aim.

========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========
Corner    I0     I31    Change  Range  NF    Rise   S11     K     Phase  Headroom
          (mA)   (mA)   (%)     (dB)   (dB)  (dB)   (dB)          (deg)  (V)
========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========
tt        3.902  4.037  3.46    10.79  2.74  1.069  -11.44  4.57  32.7   0.512
ss_hot    3.852  4.029  4.59    9.75   3.26  1.225  -11.50  7.24  36.3   0.266
ss_cold   3.836  3.979  3.74    10.59  2.15  0.737  -9.98   5.36  34.2   0.346
ff_hot    3.936  4.063  3.23    10.84  3.25  1.330  -11.95  3.87  31.4   0.700
ff_cold   3.943  4.059  2.94    11.33  2.17  0.782  -10.54  2.94  30.5   0.767
========  =====  =====  ======  =====  ====  =====  ======  ====  =====  ========

8. Phase compensation: three attempts
=====================================

The phase rows of the configuration ask for a spread of S21's phase over the
32 codes at 2.44 GHz of at most 5 degrees at tt and 10 degrees at every
corner. Their cause is in Design failures, note 12. Three attempts were run,
in the order of the architecture, each through ``rf`` at ss_hot first with
the last code's noise table read, then at every corner. They were tuned on the
circuit of Section 6 and run again unchanged on that of Section 7. The tables
below give the second run. Spread is at 2.40, 2.44 and 2.48 GHz.

Attempt 1 was a static network on OUTS alone: Lsec 2.2 nH, and two
res_high_po_5p73 of 0.8 um in parallel (about 59 ohm) in series with a 6.2 pF
MIM from OUTS to VSS. It missed the rise's aim at ff_hot.

========  =====  =====  ======  ====  ==================  ====  =====
Corner    Range  Rise   S11     K     Spread (deg)        NF    S21
          (dB)   (dB)   (dB)                              (dB)  (dB)
========  =====  =====  ======  ====  ==================  ====  =====
tt        10.23  1.093  -11.80  10.6  11.1 / 11.1 / 10.9  2.76  23.11
ss_hot    9.10   1.176  -11.85  14.8  15.1 / 15.2 / 15.0  3.28  22.89
ss_cold   9.97   0.713  -10.95  11.3  12.3 / 12.6 / 12.6  2.16  26.20
ff_hot    10.48  1.450  -12.40  9.9   11.0 / 11.3 / 11.6  3.27  20.54
ff_cold   11.00  0.861  -10.47  7.6   10.5 / 10.8 / 11.1  2.18  24.05
========  =====  =====  ======  ====  ==================  ====  =====

Attempt 2 added a tank trim per unit to a retuned network: Lsec 2.6 nH, the
two resistors with a 5.1 pF block, 0.33 pF from OUTS to VSS, and on each unit
a 1 x 1 um MIM from OUTP through a 2 um switch to the unit's own gate line,
with the switch's gate on GM2, so the trim sits on the tank while the unit is
off. C_P went to 0.44 pF to keep the code-0 peak. The phase network takes
0.075 of F - 1 at code 31 and ss_hot, and the trims add nothing there because
their switches are off. It keeps every margin aim and was chosen.

========  =====  =====  ======  ====  ==================  ====  =====
Corner    Range  Rise   S11     K     Spread (deg)        NF    S21
          (dB)   (dB)   (dB)                              (dB)  (dB)
========  =====  =====  ======  ====  ==================  ====  =====
tt        10.50  0.905  -11.86  12.3  8.3 / 7.8 / 7.3     2.76  22.59
ss_hot    9.37   0.894  -11.96  18.2  13.0 / 14.8 / 16.2  3.29  22.32
ss_cold   10.33  0.542  -11.12  13.8  9.6 / 11.4 / 13.0   2.16  25.65
ff_hot    10.42  1.284  -12.56  10.8  14.7 / 14.8 / 15.0  3.27  19.92
ff_cold   10.95  0.748  -10.67  8.2   14.8 / 15.0 / 15.3  2.18  23.40
========  =====  =====  ======  ====  ==================  ====  =====

Attempt 3 put the network of attempt 1 (with Lsec 2.0 nH and a 3.2 pF block)
beside a bank on M1's gate: five MIMs of 8 to 23 fF, element k grounded while
the code is at least 2^k by switches on GBk to GB4 in parallel. On the
circuit of Section 6 it held every corner within 10 degrees (7.9 to 8.3 at
2.44 GHz) but missed the range's aim at ff_hot (8.28 dB) and the rise's at
ss_hot (1.358 dB), and raised the 7-to-8 step to 0.54 dB. On the circuit of
Section 7, whose gate has no MIM, its bank was mis-sized: S11 went to -5.0 to
-7.3 dB and the rise to 2.07 dB.

None of the attempts meets the phase rows, which therefore stay open with
attempt 2's figures. Moving C_P by 2 percent either way moved ss_hot's spread
one way and ff_cold's the other (14.76 um: 14.8 and 15.0 degrees; 14.25 um:
10.8 and 15.7 degrees), so C_P stayed where the worst corner is least.

9. Change 5: retune on the extracted core
=========================================

The core was drawn with the row, the trims and the phase network
(``layout/vglna_core.py``), and every bench moved to the extracted core. The
drawn OUTP wiring lowered the tank by about 0.9 percent, and the run of OUTS
to the phase network under the array added about 50 fF to OUTS. Code 0 at
2.48 GHz then set S11 at every corner (-9.02 dB at ff_cold). C_P was cut to
0.42 pF (13.5 by 15.48 um), the OUTS MIM to 0.27 pF (11.5 um) and the gate
coil to 15.0 nH. The tables below give the extracted core before and after,
from ``signoff sim signoff/vglna.toml rf``.

Before, as drawn:

========  =====  =====  ======  ====  ==================  ====  =====  ========
Corner    Range  Rise   S11     K     Spread (deg)        NF    S21    Peak
          (dB)   (dB)   (dB)                              (dB)  (dB)   (GHz)
========  =====  =====  ======  ====  ==================  ====  =====  ========
tt        10.16  0.903  -10.11  12.3  8.1 / 7.7 / 7.2     2.76  22.39  2.595
ss_hot    8.85   0.884  -12.12  18.1  12.7 / 13.9 / 14.7  3.31  21.89  2.457
ss_cold   9.80   0.539  -9.75   13.7  9.6 / 10.9 / 11.9   2.17  25.21  2.453
ff_hot    10.17  1.287  -10.72  10.8  14.6 / 14.8 / 15.1  3.26  19.83  2.773
ff_cold   10.71  0.758  -9.02   8.3   14.7 / 15.0 / 15.3  2.17  23.28  2.787
========  =====  =====  ======  ====  ==================  ====  =====  ========

After:

========  =====  =====  ======  ====  ==================  ====  =====  ========
Corner    Range  Rise   S11     K     Spread (deg)        NF    S21    Peak
          (dB)   (dB)   (dB)                              (dB)  (dB)   (GHz)
========  =====  =====  ======  ====  ==================  ====  =====  ========
tt        10.37  0.932  -11.44  11.4  8.0 / 7.6 / 7.2     2.73  22.08  2.636
ss_hot    9.37   0.922  -11.72  16.8  12.5 / 14.0 / 15.4  3.28  21.73  2.493
ss_cold   10.30  0.556  -10.68  12.7  9.3 / 10.9 / 12.4   2.14  25.06  2.490
ff_hot    10.30  1.324  -12.21  10.1  14.1 / 14.3 / 14.5  3.23  19.56  2.817
ff_cold   10.84  0.772  -10.19  7.7   14.2 / 14.5 / 14.7  2.14  23.04  2.832
========  =====  =====  ======  ====  ==================  ====  =====  ========

Every margin aim holds on the extracted core: range at least 9.37 dB, rise at
most 1.324 dB and S11 at most -10.19 dB. With Lg at 14.7 nH the worst S11 moved
to ss_hot (-10.40 dB) but the rise at ff_hot came to 1.339 dB, so 15.0 nH was
kept.

10. The code-step excursion: three attempts
===========================================

The dynamic bench steps the code 0 to 31, 15 to 16 and 7 to 8 and back under
a -50 dBm tone, the pins switched together through 1 kohm with 100 ps edges,
and the row of the configuration holds the envelope within 1 dB beyond the
two codes' levels. The cause of the misses is in Design failures, note 13.
All figures below come from ``signoff sim signoff/vglna.toml dynamic`` on the
extracted core. With minimum inverters the 15-to-16 step jumped 7.4 to
10.3 dB (schematic). Attempt 1 is the made-before-broken drivers scaled to
their lines. Attempt 2 lengthened the first stages (L = 1.6 and 1.73 um) and
slowed the output pull-downs (0.51 um a finger at L = 5.6 um). Attempt 3, the
one kept, adds a PMOS leave pull-down on each line, switched by NB inverted,
which helps a falling line out of the units' conduction near VDD and is off
below about 1.1 V, and gives bits 0 to 3 unequal pull-downs so that the
falling lines reach the trims' re-attach point one after another. The table
below gives the worst excursion (dB) and the longest settling (ns) over the
six steps at each corner.

=============  ============  ============  ============  ============  ============
Attempt        tt            ss_hot        ss_cold       ff_hot        ff_cold
=============  ============  ============  ============  ============  ============
1              1.04 / 25     1.20 / 39     1.30 / 32     0.88 / 22     1.47 / 18
2              0.81 / 34     1.12 / 77     1.13 / 49     0.58 / 29     0.89 / 24
3 (kept)       0.78 / 37     1.10 / 82     1.10 / 53     0.54 / 29     0.88 / 24
=============  ============  ============  ============  ============  ============

The tone gain and the supply current at tt moved by less than 0.002 dB and
0.01 mA between the attempts, and the pin cases by less than 0.002 dB. The
row stays open at the ss corners. With the gate lines driven from ideal
sources, the level with every trim off the tank and the code-16 units on lies
0.76 dB below code 16 at tt, 1.01 dB at ss_hot, 0.98 dB at ss_cold and 0.50
to 0.53 dB at ff, and the envelope follows such a level within about 1 ns,
so driver timing alone cannot bring the ss corners under 1 dB.
