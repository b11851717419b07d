========================================
Phase spread, attempt 1: network on OUTS
========================================

A static network on OUTS alone: Lsec 2.2 nH, and two res_high_po_5p73 of
0.8 um in parallel (about 59 ohm) in series with a 6.2 pF MIM from OUTS to
VSS. The table below gives ``signoff sim signoff/vglna.toml rf`` on the
schematic of the second generation (Changes for margin, Section 8). The
spread is at 2.40, 2.44 and 2.48 GHz.

========  =====  =====  ======  ====  ==================
Corner    Range  Rise   S11     K     Spread (deg)
          (dB)   (dB)   (dB)
========  =====  =====  ======  ====  ==================
tt        10.23  1.093  -11.80  10.6  11.1 / 11.1 / 10.9
ss_hot    9.10   1.176  -11.85  14.8  15.1 / 15.2 / 15.0
ss_cold   9.97   0.713  -10.95  11.3  12.3 / 12.6 / 12.6
ff_hot    10.48  1.450  -12.40  9.9   11.0 / 11.3 / 11.6
ff_cold   11.00  0.861  -10.47  7.6   10.5 / 10.8 / 11.1
========  =====  =====  ======  ====  ==================

Both phase rows were missed (11.1 degrees at tt, 15.2 at ss_hot), and the
rise at ff_hot (1.450 dB) missed its margin aim of 1.35 dB. A network on OUTS
acts only on the coupled share of the spread, while the X pole and the input
loop, which make most of it, follow alpha/(1 + alpha) (Design failures,
note 12).
