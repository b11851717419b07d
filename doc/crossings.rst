=========================
Crossings outside the CI
=========================

The five corners of the sign-off tie the passives to the devices (resistors
and capacitors high at ss, low at ff). The specification's ranges also allow
the crossings below, which are run once outside CI from
``benches/crossings.toml`` by ``make crossings``. Each crossing runs the
``rf`` and ``tran`` benches of the whole amplifier, so every block is in the
run.

The crossings are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_rclow
     - ss
     - 1.62
     - 85
     - low
   * - ff_rchigh
     - ff
     - 1.98
     - -40
     - high
   * - ff_lowv_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_highv_cold
     - ss
     - 1.98
     - -40
     - high

1. Schematic, before the core was drawn
=======================================

The first runs were made on the schematic with the core's estimated wire
loads, at the state of Change 2 of the margin record (cascodes of L = 0.2 um,
Lg 11.6 nH, Lsec 1.35 nH, C_P 0.54 pF). An earlier run at the state of
Change 1 gave S11 of -6.4 dB in ff_rchigh, which was mended (failure note 6).
The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Tone gain (dB)
     - Power (mW)
   * - ss_rclow
     - 20.2
     - 10.13
     - 0.114
     - 2.80
     - 1.33
     - -9.1
     - 7.04
     - 20.98
     - 8.18
   * - ff_rchigh
     - 29.6
     - 9.48
     - 0.078
     - 1.64
     - 0.68
     - -9.0
     - 6.68
     - 30.17
     - 11.53
   * - ff_lowv_hot
     - 19.9
     - 9.86
     - 0.106
     - 2.71
     - 1.34
     - -9.3
     - 6.69
     - 20.69
     - 7.76
   * - ss_highv_cold
     - 28.6
     - 10.16
     - 0.092
     - 1.73
     - 0.80
     - -10.8
     - 7.17
     - 29.39
     - 11.07

Power in the table is taken at the crossing's own supply and temperature.
At 1.8 V and 27 C, which is where the power row is read, the crossings took
9.52 to 9.57 mW. Every row was met.

2. Extracted core
=================

The crossings were run again with every bench on the extracted core, at the
final state (Change 3 of the margin record). The first of these runs, with the
gate coil still at 11.6 nH, gave S11 of -7.75 dB in ff_rchigh (failure note
9). After the coil was lowered to 11.15 nH the figures were as given in the
table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - Range (dB)
     - Least step (dB)
     - NF (dB)
     - Rise (dB)
     - S11 (dB)
     - K
     - Tone gain (dB)
     - Power (mW)
   * - ss_rclow
     - 19.6
     - 9.61
     - 0.110
     - 2.84
     - 1.35
     - -9.1
     - 5.06
     - 20.46
     - 8.01
   * - ff_rchigh
     - 29.3
     - 9.26
     - 0.071
     - 1.61
     - 0.72
     - -9.0
     - 5.75
     - 29.99
     - 11.80
   * - ff_lowv_hot
     - 19.5
     - 9.30
     - 0.101
     - 2.72
     - 1.35
     - -9.4
     - 5.30
     - 20.36
     - 7.92
   * - ss_highv_cold
     - 28.2
     - 9.99
     - 0.086
     - 1.72
     - 0.84
     - -10.8
     - 5.74
     - 29.12
     - 10.81

At 1.8 V and 27 C the crossings took 9.36 to 9.72 mW. Every row was met. The
closest figures are S11 in ff_rchigh (-9.0 dB against -8 dB) and the rise in
ss_rclow and ff_lowv_hot (1.35 dB against 1.5 dB), where the tank sits
highest above the band and the gain to OUTP is least (13.1 at ss_rclow).

3. Block testbenches and the model
==================================

The model bench runs each block's testbench at the corner it is given (the
coils, the input stage with its cascodes, the impedance at the drains of the
extracted core with the buffer attached, and the buffer), fits the model and
compares it with the amplifier at codes 0 and 15. It was run once at the four
crossings with ``signoff sim benches/crossings.toml model --corner
ss_rclow,ff_rchigh,ff_lowv_hot,ss_highv_cold`` on the extracted core, which
``make crossings`` now runs after rf and tran. No block testbench failed, and
the figures are given in the table below. The iip3 row is read at tt only, so
signoff lists it as not measured in these runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 error (dB)
     - k_fit
     - Tank peak error (%)
     - Tank Q error (%)
     - Range, amplifier / model (dB)
     - Rise, amplifier / model (dB)
   * - ss_rclow
     - 0.098
     - 0.316
     - -0.03
     - -0.24
     - 9.61 / 9.63
     - 1.36 / 1.48
   * - ff_rchigh
     - 0.067
     - 0.317
     - 0.00
     - 1.85
     - 9.26 / 9.28
     - 0.72 / 0.76
   * - ff_lowv_hot
     - 0.072
     - 0.319
     - -0.05
     - -0.12
     - 9.30 / 9.30
     - 1.35 / 1.46
   * - ss_highv_cold
     - 0.086
     - 0.313
     - -0.01
     - 1.62
     - 9.99 / 10.04
     - 0.84 / 0.89

The model's S21 stays within 0.1 dB of the amplifier's, and its tank within
0.05 percent in frequency and 2 percent in Q, at every crossing. The model
gives a noise-figure rise 0.04 to 0.13 dB above the transistors', most where
the rise is largest.

4. Second generation, extracted core
====================================

The five-bit amplifier ran at the four crossings with its core extracted
(capacitance only) and the coils, drivers and buffer from their netlists
(``make crossings``, which now runs the ``bias`` bench as well), at the state
of Change 5 of the margin record. The figures are given in the table below.
Phase is the spread of S21's phase over the 32 codes at 2.44 GHz, M1 the
change of its current over the codes, and headroom X less S less the
estimate of M1's saturation voltage, least over the codes.

=============  =====  =====  =====  ====  =====  =====  ====  =====  =====  =====  ======  ========  =====
Crossing       S21    Range  Step   NF    Rise   S11    K     Phase  Tone   Power  M1      Headroom  Model
               (dB)   (dB)   (dB)   (dB)  (dB)   (dB)         (deg)  (dB)   (mW)   (%)     (V)       (dB)
=============  =====  =====  =====  ====  =====  =====  ====  =====  =====  =====  ======  ========  =====
ss_rclow       17.47  9.69   0.052  3.44  1.481  -11.2  13.5  14.5   17.93  8.54   4.49    0.268     0.072
ff_rchigh      27.19  10.65  0.081  2.05  0.512  -8.17  9.94  12.5   27.39  11.27  2.99    0.765     0.122
ff_lowv_hot    18.60  10.11  0.055  3.29  1.388  -12.3  11.3  14.5   19.01  8.70   4.17    0.369     0.040
ss_highv_cold  26.11  10.55  0.079  2.11  0.535  -10.1  11.2  11.4   26.39  11.12  2.94    0.671     0.128
=============  =====  =====  =====  ====  =====  =====  ====  =====  =====  =====  ======  ========  =====

Every binding row holds at every crossing, with little to spare in two
places: S11 of -8.17 dB in ff_rchigh, at code 0 and 2.48 GHz, where the MIMs
high pull the tank down toward the band and X swings more at code 0, and a
noise-figure rise of 1.48 dB in ss_rclow, where the slow devices and the low
resistors and MIMs lift the tank to 2.81 GHz and leave less gain to OUTP at the
last code. The model agrees within 0.13 dB, and M1's current holds within
4.5 percent. The phase rows are missed as at the five corners (11.4 to
14.5 degrees), and the IIP3 row, which reads only the typical corner, gives no
value at the crossings. No crossing was added to the configuration as a row.
