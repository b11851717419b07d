====================
Design failures
====================

Each note gives the failure as it was met, its cause and the fix. The figures
come from the rf bench at tt on the schematic unless a note says otherwise.

1. Gain range of 2.0 dB in the first cut
=========================================

The first cut (M1 of 320 um at 4 mA, 12 um cascode fingers, Lsec = 0.8 Lpri)
gave a range of 1.96 dB against 8 dB. The capacitance that X showed at code 0
was 1.2 pF, of which about 0.4 pF was the devices and wire. The rest was M1's
Cgd working against the gate node, which is a high impedance at the input
resonance: with only 17 mS of gm2 against 50 mS of gm1, X swung three times the
gate at code 0, and the feedback took about 5 dB off the gain at code 0 and
less at code 15.

Fix: M1 halved to 160 um (4 mA kept by the 1:40 mirror), a 0.10 pF MIM from
gate to source to keep Lg under 12 nH with a lower input Q, and 24 um cascode
fingers for about 30 mS of gm2 at code 0.

2. Range of 7.4 dB with Lsec from the coupling formula
======================================================

With Lsec chosen so that k sqrt(Lsec/Lpri)/(1 - w0^2 Lsec C_OUTS) was 0.29, the
range stayed near 7.4 dB and the measured k_eff, ((1 + alpha) G15/G0 - 1)/alpha,
was near 0.39. With k set to zero the range was 20.7 dB, the ideal 1/(1 + alpha),
so the split itself was right and the excess sat in the coupled path: the swing
of X at code 0 and the tank's shape at code 15 add about 0.1 to the coupling
that the gain law sees.

Fix: Lsec is set on the measured k_eff (0.30 at tt), which gives Lsec = 1.10 nH,
0.35 Lpri. The formula reads 0.20 for that Lsec.

3. Noise-figure rise at the limit with 3 mA in M1
=================================================

During the tuning of the cascode width the rise was 1.40 to 1.49 dB at a range
of 8.8 dB, at tt. The bias reference MB1 had been left at 4 um while M1 was cut
to 120 um, so M1 ran at 3 mA. The noise at code 15 was led by the main cascode
M2 (0.46 of F - 1), then the gate coil and the primary's loss.

Fix: M1 of 160 um against the 4 um MB1 (1:40, 4 mA), and Lpri raised from
2.7 to 3.1 nH so that the tank and buffer noise at OUTP weigh less. The rise
is 1.19 dB at tt and 1.49 dB at ss_hot.

4. Unit cascode finger and the OUTS capacitance
===============================================

The architecture's budget of 150 fF on OUTS could not be held with fingers wide
enough for gm2 at code 0 (failure 1). With 24 um fingers OUTS carries 0.31 pF at
code 0 and 0.38 pF at code 15, measured by an AC current into OUTS with the
coils opened. The coupling is then set by Lsec on the measured k_eff (failure 2),
and the secondary resonates near 8 GHz with 1.10 nH, inside the Rollett K
sweep, where the least K over all codes is still 7.3 (ff_cold).

Fix: none in the circuit. The budget is recorded as missed in the design review
table, and the range is held by the measured k_eff.
