============================================
Phase spread, attempt 3: a bank on M1's gate
============================================

The network of attempt 1 (with Lsec 2.0 nH and a 3.2 pF block) beside a bank
on M1's gate: five MIMs of 8 to 23 fF, element k grounded while the code is
at least 2^k, by switches on GBk to GB4 in parallel. The figures come from
``signoff sim signoff/vglna.toml rf`` on the schematic (Changes for margin,
Section 8).

On the schematic with M1's gate-source MIM, the bank held every corner within
10 degrees (7.9 to 8.3 degrees at 2.44 GHz), but the range at ff_hot fell to
8.28 dB against its margin aim of 8.5 dB, the rise at ss_hot came to
1.358 dB against 1.35 dB, and the 7-to-8 step grew to 0.54 dB. On the
schematic without that MIM (M1 at L = 0.25 um), the bank was mis-sized: S11
went to -5.0 to -7.3 dB, which fails the binding row of -8 dB, and the rise
to 2.07 dB, which fails the binding row of 1.5 dB. A bank on the gate acts on
the input match and the noise, so it cannot be sized for the phase alone
within the binding rows.
