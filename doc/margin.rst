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

11. Linearity: where the third-order products arise
===================================================

The IIP3 stretch row asks for at least -12 dBm at code 0, read at OUTP. The
two-tone bench (``benches/twotone.sp``, ``make twotone``) drives two tones of
equal available power at 2.44 and 2.45 GHz and records the tones and both
third-order products at G, X, OUTP and RFOUT, at codes 0 and 31, from -50 to
-30 dBm per tone in 5 dB steps. Each node's IIP3 is the input power at which
a cubic fitted to that node meets its own products, fitted only over the
lowest powers where the tones rise 1 dB/dB (within 0.1) and the products
3 dB/dB (within 0.5) and where the products stand at least 20 dB above the
numerical floor. The earlier record used a spacing of 5 MHz. At 10 MHz the
committed circuit gave -16.03 dBm at OUTP, against -15.9 dBm in that record,
so the spacing hardly moves the figure.

The table below gives the amplitudes at -40 dBm per tone on the extracted
core at tt before the change of Section 12 (the second generation as
committed) and after it. IM3 is the mean of the two products, and both are
peak amplitudes in dBV.

========  ======  =============  =============  =============  =============
Code      Node    Tone before    IM3 before     Tone after     IM3 after
========  ======  =============  =============  =============  =============
0         G       -37.72         -104.00        -37.70         -116.13
0         X       -33.38         -93.26         -33.41         -103.89
0         OUTP    -20.47         -68.49         -20.52         -79.66
0         RFOUT   -28.27         -57.22         -25.44         -71.36
31        G       -35.86         -121.02        -35.86         -121.12
31        X       -43.50         -111.40        -43.51         -111.76
31        OUTP    -30.88         -99.32         -30.91         -98.67
31        RFOUT   -37.86         -88.73         -35.71         -97.65
========  ======  =============  =============  =============  =============

The IIP3 of each node from the same runs is given in the table below, with
the number of powers fitted. At code 31 the products at G lie within 20 dB
of the floor up to -45 dBm and bend between -40 and -35 dBm, so no cubic is
fitted there after the change.

========  ======  ==================  ==================
Code      Node    Before (dBm, fit)   After (dBm, fit)
========  ======  ==================  ==================
0         G       -6.84 (3)           -0.96 (4)
0         X       -10.06 (3)          -4.94 (5)
0         OUTP    -16.03 (3)          -10.47 (5)
0         RFOUT   -24.52 (2)          -16.69 (3)
31        G       1.91 (2)
31        X       -6.05 (5)           -5.82 (5)
31        OUTP    -5.79 (5)           -6.08 (5)
31        RFOUT   -14.53 (4)          -9.03 (5)
========  ======  ==================  ==================

At code 0 the products arise in the test buffer and travel back through the
core. The follower's current into the 50 ohm port is 0.77 mA peak per tone
at -40 dBm, so the two tones together exceed its 1.33 mA of bias at their
envelope peaks, and the distorted gate-source voltage drives IM3 current
through its gate capacitance into the tank. In a diagnostic copy with the
RFOUT port at 10 kohm (-40 dBm, code 0), the products fell by 23.6 dB at
OUTP, 27.0 dB at X and 16.5 dB at G, to -92.1, -120.3 and -120.5 dBV. The
core alone therefore gives about -5 dBm at OUTP at code 0. With the buffer
of Section 12 the products at OUTP still lie 12 dB above that level, so the
buffer remains the larger source at code 0.

At code 31 the IIP3 at X and at OUTP agree within 0.3 dB and did not move
with the buffer, so those products arise in the core at X, where 31 steering
cascodes share M1's current. The gain to OUTP is 10 dB lower there, which
keeps the buffer's share small, and the products at RFOUT fell by 9 dB with
the new buffer.

12. Test buffer for linearity: three attempts
=============================================

The buffer was sized for IIP3 at OUTP, within the 4 mA that the
architecture allows for the buffer and the 22 mW supply-power row, keeping
every binding row and margin aim at the five corners. Three attempts were
recorded, each run through ``rf`` at every corner and ``tran`` and the
two-tone bench at tt on the extracted core. The sink's mirror still copies
MB1 through the buffer's own MB2, and only the follower and the sink were
resized. The attempts are listed in the table below.

=========  ====================  ============  =============
Attempt    Follower, sink        Sink (mA)     Buffer (mA)
=========  ====================  ============  =============
Before     24 x 5 um, 15 x MB3   1.33          1.61
1          24 x 5 um, 36 x MB3   3.17          3.45
2          24 x 5 um, 40 x MB3   3.52          3.80
3 (kept)   26 x 5 um, 40 x MB3   3.52          3.80
=========  ====================  ============  =============

The currents are the buffer alone from VDD at 1.8 V and 27 C at tt, its
output into 50 ohm and OUTP held at VDD. With attempt 3 the buffer draws
3.78 mA at ss and 3.82 mA at ff at 1.8 V and 27 C, and 4.13 mA at ff_hot
(1.98 V, 85 C). The figures at tt that the rf bench does not print are given
in the table below. Power and tone gain are those of ``tran``, and IIP3 is
read at OUTP and RFOUT.

=======  ======  ======  ===========  ===========  ===========  ===========
Attempt  Power   Tone    IIP3 OUTP    IIP3 RFOUT   IIP3 OUTP    IIP3 RFOUT
         (mW)    gain    code 0       code 0       code 31      code 31
                 (dB)    (dBm)        (dBm)        (dBm)        (dBm)
=======  ======  ======  ===========  ===========  ===========  ===========
Before   9.91    22.54   -16.03       -24.52       -5.79        -14.53
1        13.22   24.25   -10.48       -17.34       -6.07        -9.37
2        13.85   24.37   -9.69        -16.77       -6.14        -8.92
3        13.85   24.67   -10.47       -16.69       -6.08        -9.03
=======  ======  ======  ===========  ===========  ===========  ===========

The tables below give the rf bench at every corner (Spread is the phase
spread of S21 over the codes at 2.44 GHz, and Peak the code-0 peak of S21).

Before:

========  =====  =====  ====  =====  ======  ====  ======  ========
Corner    S21    Range  NF    Rise   S11     K     Spread  Peak
          (dB)   (dB)   (dB)  (dB)   (dB)          (deg)   (GHz)
========  =====  =====  ====  =====  ======  ====  ======  ========
tt        22.08  10.37  2.73  0.933  -11.44  11.5  7.60    2.636
ss_hot    21.73  9.38   3.28  0.922  -11.71  16.8  14.04   2.493
ss_cold   25.06  10.31  2.14  0.556  -10.68  12.7  10.95   2.490
ff_hot    19.56  10.31  3.23  1.326  -12.21  10.1  14.27   2.817
ff_cold   23.04  10.85  2.14  0.774  -10.19  7.7   14.43   2.832
========  =====  =====  ====  =====  ======  ====  ======  ========

Attempt 1 raised the sink from 15 to 36 copies of MB3. IIP3 at OUTP rose by
5.5 dB, and the higher follower transconductance raised S21 by 1.4 to
2.0 dB and lowered the rise at every corner. Its input capacitance fell by
7.6 fF (100.6 to 93.0 fF), which lifted the tank by 0.7 percent. The phase
spread widened by 0.2 to 0.4 degrees at tt and the ff corners and narrowed
by about 1 degree at the ss corners.

========  =====  =====  ====  =====  ======  ====  ======  ========
Corner    S21    Range  NF    Rise   S11     K     Spread  Peak
          (dB)   (dB)   (dB)  (dB)   (dB)          (deg)   (GHz)
========  =====  =====  ====  =====  ======  ====  ======  ========
tt        23.76  10.38  2.72  0.881  -11.50  10.9  7.99    2.654
ss_hot    23.72  9.48   3.27  0.866  -11.69  16.0  13.08   2.506
ss_cold   26.77  10.40  2.13  0.531  -10.64  12.2  9.97    2.504
ff_hot    21.27  10.30  3.22  1.237  -12.28  9.5   14.46   2.839
ff_cold   24.39  10.84  2.14  0.742  -10.25  7.4   14.62   2.853
========  =====  =====  ====  =====  ======  ====  ======  ========

Attempt 2 took the sink to 40 copies, which brings the buffer to 3.80 mA at
tt. It gave the highest IIP3 at OUTP (-9.69 dBm) and kept the tank where
attempt 1 put it.

========  =====  =====  ====  =====  ======  ====  ======  ========
Corner    S21    Range  NF    Rise   S11     K     Spread  Peak
          (dB)   (dB)   (dB)  (dB)   (dB)          (deg)   (GHz)
========  =====  =====  ====  =====  ======  ====  ======  ========
tt        23.89  10.38  2.72  0.877  -11.50  10.8  8.03    2.655
ss_hot    23.87  9.49   3.27  0.862  -11.69  15.9  13.00   2.507
ss_cold   26.90  10.40  2.13  0.529  -10.63  12.1  9.89    2.505
ff_hot    21.40  10.30  3.22  1.231  -12.28  9.5   14.47   2.840
ff_cold   24.48  10.84  2.14  0.740  -10.26  7.3   14.63   2.855
========  =====  =====  ====  =====  ======  ====  ======  ========

Attempt 3 widened the follower to 26 fingers, which returns its input
capacitance to 99.1 fF and the tank to within 0.25 percent of where it was
before. It gave the lowest rise and the highest S21 of the three at every
corner, and a phase spread within 0.25 degrees of its value before the
change at every corner, at 0.8 dB less IIP3 than attempt 2. It was kept.

========  =====  =====  ====  =====  ======  ====  ======  ========
Corner    S21    Range  NF    Rise   S11     K     Spread  Peak
          (dB)   (dB)   (dB)  (dB)   (dB)          (deg)   (GHz)
========  =====  =====  ====  =====  ======  ====  ======  ========
tt        24.18  10.38  2.72  0.864  -11.44  10.1  7.70    2.642
ss_hot    24.14  9.44   3.27  0.851  -11.70  14.8  13.82   2.498
ss_cold   27.17  10.35  2.13  0.523  -10.64  11.3  10.72   2.495
ff_hot    21.68  10.32  3.21  1.208  -12.21  8.8   14.30   2.823
ff_cold   24.74  10.85  2.14  0.729  -10.19  6.8   14.46   2.836
========  =====  =====  ====  =====  ======  ====  ======  ========

Every binding row and every margin aim holds for all three attempts, with a
least range of 9.44 dB (ss_hot), a greatest rise of 1.208 dB (ff_hot) and a
greatest S11 of -10.19 dB (ff_cold) for attempt 3. The rise at tt falls from
0.933 to 0.864 dB against the 1.0 dB stretch row. In the noise tables of the
rf bench at tt, the buffer's devices give 7.7 percent of the added output
noise at code 31 before and 6.2 percent after, the follower 3.8 and
2.8 percent, so the rise falls with the follower's transconductance.

Diagnostic copies were run before the attempts, each at -40 dBm per tone
and code 0, with IIP3 at OUTP estimated from that one power. A 1 pF DC block
in place of 9.8 pF, with the sink as it was, raised the products at OUTP by
1.6 dB. With the sink at 36 copies of MB3, the follower's width moved IIP3
as the table below gives against 24 x 5 um (-10.4 dBm). The input
capacitance is that of the buffer alone at 2.44 GHz into 50 ohm.

==========================  ===========  ===============
Follower                    IIP3 (dB)    Input cap (fF)
==========================  ===========  ===============
32 x 5 um                   -3.1         120.1
20 x 5 um at L = 0.18 um    +0.9         90.6
16 x 5 um at L = 0.25 um    +2.5         97.5
16 x 5 um                   +4.1         65.5
==========================  ===========  ===============

A narrower follower runs further into strong inversion, where its
gate-source voltage bends less for the same current swing. Its lower
transconductance adds noise at code 31, however, and 16 x 5 um at
L = 0.25 um gave a rise of 1.010 dB at tt in the rf bench. The follower's
width therefore trades IIP3 against the rise, and the narrow widths at
L = 0.15 um also lift the tank.

13. Compression
===============

The compression bench (``benches/compression.sp``, ``make compression``)
drives one tone at 2.44 GHz at -40 dBm and from -30 to -12 dBm in 2 dB steps,
at codes 0 and 31, with the buffer of Section 12. Each power runs from the
operating point for 58 ns and is read over the next ten periods. The input
1 dB compression point (P1dB) is the available power at which the gain from
the source EMF to the node has fallen by 1 dB from its value at -40 dBm,
interpolated in dB between the two powers that bracket it. The results at
tt on the extracted core are given in the table below, with the gain at
-40 dBm (6.02 dB less than S21 at RFOUT). The table of every power is
``doc/compression_tt.csv``.

========  ======  ===========  ===========
Code      Node    Gain (dB)    P1dB (dBm)
========  ======  ===========  ===========
0         OUTP    23.40        -15.87
0         RFOUT   18.57        -27.78
31        OUTP    13.01        -13.68
31        RFOUT   8.22         -18.87
========  ======  ===========  ===========

The buffer compresses first. Its output levels off near 0.28 V peak
(5.7 mA into 50 ohm, against 3.5 mA in the sink), so RFOUT compresses 12 dB
below OUTP at code 0 and 5 dB below it at code 31.
OUTP itself holds its gain within 0.1 dB up to -22 dBm at code 0, where it
swings 0.74 V peak.

14. The drawn buffer
====================

The buffer of Section 12 was drawn (``layout/vglna_buffer.py``) and the whole
amplifier now runs with the core, the drivers and the buffer extracted
(capacitance only), with the buffer's estimated wire loads (20 fF on SRC,
30 fF on RFOUT, 10 fF on VBUF) dropped. The extraction puts 10.0 fF of
wiring on OUTP, 74 fF on SRC to the AC grounds, 419 fF from SRC to RFOUT
beside the 9.8 pF block, and 71.5 fF on RFOUT. Before is attempt 3 of
Section 12 (the buffer from its netlist), and after is the release run
(``signoff run signoff/vglna.toml --release``).

After:

========  =====  =====  ====  =====  ======  ====  ======  ========
Corner    S21    Range  NF    Rise   S11     K     Spread  Peak
          (dB)   (dB)   (dB)  (dB)   (dB)          (deg)   (GHz)
========  =====  =====  ====  =====  ======  ====  ======  ========
tt        24.53  10.41  2.72  0.855  -11.30  10.0  7.31    2.619
ss_hot    24.43  9.31   3.27  0.843  -11.72  14.7  15.63   2.480
ss_cold   27.46  10.25  2.13  0.518  -10.66  11.2  12.55   2.477
ff_hot    22.00  10.35  3.21  1.192  -12.06  8.8   13.95   2.792
ff_cold   25.05  10.89  2.14  0.720  -10.05  6.8   14.09   2.804
========  =====  =====  ====  =====  ======  ====  ======  ========

The tone gain at tt rose from 24.67 to 25.03 dB and the power at tt stays
13.85 mW. The OUTP wiring and the follower's drawn junctions lowered the
code-0 peak by 0.9 percent at tt and 0.7 to 1.1 percent at the other
corners. S21 rose by 0.3 to 0.35 dB with the peak nearer the band. At the
ss corners the peak now lies at the band's upper edge, where the phase of
S21 at 2.44 GHz moves faster with the code, so the spread widened by 1.8 to
1.9 degrees there and narrowed by 0.4 degrees at tt and ff. The worst spread
is 15.63 degrees (ss_hot) against 14.46 degrees (ff_cold) before. Every
binding row and every margin aim still holds, with a least range of
9.31 dB (ss_hot), a greatest rise of 1.192 dB (ff_hot) and a greatest S11
of -10.05 dB (ff_cold).

The two-tone and compression records were run again (``make twotone``,
``make compression``). IIP3 at OUTP, code 0, fell from -10.47 to -11.54 dBm,
and at RFOUT from -16.69 to -17.30 dBm, still above the -12 dBm stretch
row at OUTP. The extracted SRC capacitance draws more of the follower's
current at RF, so its current swing grows for the same output. At code 31
IIP3 is -6.01 dBm at OUTP and -9.28 dBm at RFOUT. P1dB at code 0 moved from
-15.87 to -16.5 dBm at OUTP and from -27.78 to -28.3 dBm at RFOUT.

Recentring the tank for the ss corners was not tried. A smaller C_P that
brings the ss peaks back above the band moves the ff peaks up as well,
where the spread was the worst before, and the rows of the phase spread
stand as missed after the three attempts of Section 8.

15. The trims on lines of their own
===================================

With the gain-code decoder every steering unit has its own gate line, and
each unit's tank trim now switches on that line instead of sharing a node
with the other units of its bit. The trims were run again to see whether
they still earn their place. The rf bench ran at the five corners on the
netlists of every block (the decoder as standard cells, the drivers, the
core and the buffer from their schematics), once as built and once with
the 31 trims and their switches deleted from ``vglna_steer``. Because the
core's wiring is not in these runs, the figures differ from the extracted
ones (S11 reads -3.9 to -4.6 dB here against -10 to -12 dB extracted), and
only the difference between the two columns is read.

With the trims, as built:

========  =====  =====  =====  ======
Corner    S21    Range  Rise   Spread
          (dB)   (dB)   (dB)   (deg)
========  =====  =====  =====  ======
tt        24.12  11.85  1.019  8.23
ss_hot    23.99  11.00  1.058  14.89
ss_cold   27.15  11.87  0.621  12.23
ff_hot    21.67  11.82  1.407  14.10
ff_cold   24.87  12.31  0.817  13.80
========  =====  =====  =====  ======

Without the trims:

========  =====  =====  =====  ======
Corner    S21    Range  Rise   Spread
          (dB)   (dB)   (dB)   (deg)
========  =====  =====  =====  ======
tt        22.20  10.42  1.029  13.55
ss_hot    21.43  9.22   1.069  11.19
ss_cold   24.55  10.03  0.628  11.48
ff_hot    20.38  10.89  1.420  16.78
ff_cold   23.60  11.38  0.824  16.40
========  =====  =====  =====  ======

The trims narrow the spread by 5.3 degrees at tt and by 2.6 to 2.7 degrees
at ff, and widen it by 3.7 and 0.7 degrees at ss_hot and ss_cold. The worst
spread over the corners is 14.89 degrees with them against 16.78 without,
and they add 0.9 to 1.8 dB of range. The trims are kept, one a unit on the
unit's own line.

16. Code steps with one line a unit
===================================

With the decoder every unit has its own line and driver, so a one-code step
moves exactly one unit and no carry exists. CI's dynamic bench (eleven
windows: 0 to 31, 8 to 24 and 15 to 16, each and back, and 15 to 16 with B4
1 ns early and 1 ns late) gave the figures below in
``signoff run signoff/vglna.toml`` at commit 33a8b2f on 2026-12-22, with the
core, drivers and buffer extracted and the decoder as standard cells. The
second generation's worst excursion was 1.15 dB (ss_hot, 15 to 16), and
0.80 dB at tt.

========  =========  =============  ==========  ======  ========
Corner    Excursion  Worst step     Settling    X min   M1 margin
          (dB)                      (ns)        (V)     (V)
========  =========  =============  ==========  ======  ========
tt        0.150      8 to 24        39          0.79    0.50
ss_hot    0.048      31 to 0        82          0.58    0.26
ss_cold   0.069      8 to 24        58          0.59    0.34
ff_hot    0.247      8 to 24        30          0.98    0.68
ff_cold   0.308      8 to 24        18          0.98    0.75
========  =========  =============  ==========  ======  ========

The one-unit steps 15 to 16 and back move the envelope by at most 0.10 dB
(ff_hot) and settle within 6 to 17 ns. With B4 1 ns early or late the
excursion is at most 0.19 dB (ff_hot). The largest remaining excursion comes
from 16 lines rising together (8 to 24) at the ff corners, where a rising
line drags its trim node and its unit's gate overlap into OUTP.

``make dynamic-all`` was started on the same day while the test command ran,
and each of its runs of every one-code step passed the bench's 30-minute
limit before it finished. With the limit at 90 minutes, every one-code step
up and down was then run again at tt alone
(``signoff sim benches/dynamic_steps.toml dynamic_steps --corner tt --at
direction=1,-1``): the 31 steps up and the 31 steps down each moved the
envelope by at most 0.043 dB (30 to 31) and 0.063 dB (28 to 27), settled
within 21 and 22 ns, turned the phase beyond both codes by at most 0.41 and
0.62 degrees, and held X at 0.79 V and M1's margin at 0.50 V or more, the
least on 0 to 1 and 1 to 0. The worst one-code step at tt is therefore 28 to
27. The same record at ss_hot and the five mismatch samples of CI's steps at
tt and ss_hot were not run (``signoff/pending``).
