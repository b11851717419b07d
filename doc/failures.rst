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

5. No margin at ss_hot before drawing
=====================================

The first whole circuit gave a range of 8.06 dB and a noise-figure rise of
1.49 dB at ss_hot, against rows of 8 and 1.5 dB, before any layout
capacitance (rf at the five corners, schematic). The tank of 3.1 nH was
tuned low (code-0 peak 2.41 GHz at tt, 2.30 GHz at ss_hot), so at ss with the
MIM high the band sat above both peaks and the gain to OUTP fell to about 14.
At code 15 the main cascode gave 0.44 of F - 1 and the primary's loss and the
buffer 0.35 together; the last two grow with the square of the range against
the gain to OUTP.

Fix: M2 of 2 fingers, the primary raised to 5 nH with Lsec 1.6 nH, and C_P cut
to 0.52 pF so that the tank sits above the band at every corner. The worst
range became 9.28 dB and the worst rise 1.08 dB. The attempts that did not
work (tuning alone, longer cascodes) and the figures before and after at every
corner are in the margin record (Changes for margin, Sections 2 and 3).

6. S11 of -6.4 dB at code 0 in the ff crossing with the MIMs high
=================================================================

The crossing of ff devices with the resistors and capacitors high (1.98 V,
-40 C) gave S11 of -6.4 dB at code 0 and 2.48 GHz, with an input impedance of
45 + j52 ohm (rf, schematic). Codes 1 to 15 stayed below -13 dB. At code 0
only M2 holds X, and the tank shows through it at X as about Z_L/(gm2 ro2);
M1's Cgd turns the swing of X into extra gate capacitance, so the input turns
inductive. A copy with OUTP held at AC ground gave -14.3 dB at the same point.
The larger primary of failure 5 made this worse, and M2 of 3 fingers did not
help (-6.4 dB).

Fix: cascode fingers of L = 0.2 um, which double gm ro, and the gate coil
lowered to 11.6 nH to centre the match between code 0 and code 15; Lsec
1.35 nH and C_P 0.54 pF reset the range and the rise. The crossing gave
-8.96 dB, and the worst S11 of the five corners is -9.45 dB (ff_hot). The rise
at tt grew from 0.99 to 1.05 dB (Changes for margin, Section 4).

7. The response at code 15 peaks above the response at code 0
=============================================================

The peak of S21 at code 15 lies 2 to 4 percent above the peak at code 0 at
every corner, so the range read at 2.44 GHz depends on the tank's tuning. The
cause was found with diagnostic copies of the circuit (M2 of 2 fingers,
Lpri 3.1 nH, C_P 1.17 pF, rf at tt), one change each, as given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Copy
     - Peak, code 0 (GHz)
     - Peak, code 15 (GHz)
     - Shift
   * - reference copy
     - 2.425
     - 2.480
     - 2.3 %
   * - k = 0 (no coupling)
     - 2.435
     - 2.490
     - 2.3 %
   * - gate decoupling ten times larger
     - 2.435
     - 2.480
     - 1.8 %
   * - cascode fingers of L = 0.30 um
     - 2.455
     - 2.480
     - 1.0 %

With the input at AC ground, the impedance at OUTP peaks at 2.438 GHz at
code 0 and 2.482 GHz at code 15, and the transimpedance from a current driven
into OUTS alone peaks at the same frequencies (2.440 and 2.483 GHz), so the
coupled path adds no shift of its own. At 2.44 GHz the admittance at OUTP is
44.6 fF and 0.40 mS larger at code 0 than at code 15. At code 0 M2 carries all
of M1's current with a low ro, and its source X is capacitive (near 0.9 pF),
so its drain shows C_X/(1 + gm2 ro2) in series with ro2. At code 15 X is held
by the steering cells and M2 carries 0.25 mA, and the load vanishes. The
shift is the main cascode's output admittance at code 0, with a smaller part
from the gate decoupling.

Fix: none needed in the circuit. The tank is tuned for the best worst case
of ss and ff with the shift included, and the longer cascodes of failure 6
halve it. The rf bench prints both peaks at every corner.

8. Negative input resistance near 7.2 GHz on the extracted core
===============================================================

The first extraction of the drawn core gave a least Rollett K of -6.3 at tt
(rf, extracted core), at 7.24 GHz for codes 6 to 12, with |S11| up to 1.3.
The schematic had given 6.8. The extraction found 121 fF between X and OUTS,
almost all of it between the neighbouring source and drain strips of the
cascode row. The secondary resonates near 7.2 GHz with the OUTS capacitance,
where its coil's series resistance, fixed for Q = 10 at 2.44 GHz, leaves a Q of
about 30. Through the coupling X turns inductive there, and M1's Cgd turns
that into negative resistance at the gate. In copies of the extracted
netlist the coupling was set to other values: 60 and 80 fF left K at 6.1 and
6.0, and 100 fF gave -5.3, so the threshold lay near 90 fF.

Fix: a damping network on OUTS in the load block, 1 kohm of res_high_po in
series with 0.2 pF of MIM to VSS, which lowers the secondary's Q at 7.2 GHz to
about 10 and costs nothing measurable at 2.44 GHz (NF 2.25 dB at tt before and
after). With it the least K on the extracted core was 3.6 (ff_cold) and K
stayed at 1.5 with the coupling raised to 160 fF. The layout was also redrawn
to cut the coupling where that was cheap.

9. S11 of -7.75 dB in the ff crossing on the extracted core
============================================================

With the core drawn, the crossing of ff devices with the MIMs high gave S11 of
-7.75 dB at code 0 and 2.48 GHz again (``make crossings``, extracted core).
The extraction added 137 fF between G and RFG (Cin's fringe, about 4 percent
of its value), 27 fF from RFG and 14 fF from G to VSS, and these moved the
input's resonance down, so code 0 was inductive at the top of the band once
more. Codes 6 to 15 were worst at 2.40 GHz with 9 to 13 dB to spare.

Fix: the gate coil lowered from 11.6 to 11.15 nH, which centres the match
between code 0 at 2.48 GHz and code 15 at 2.40 GHz. The crossing gave
-9.0 dB, and the worst S11 of the five corners is -9.6 dB (ff_hot).

10. Model S21 1.3 dB above the transistors at ff_hot
=====================================================

The first full run of the model bench at ff_hot gave an S21 error of 1.31 dB
at code 0 (``signoff sim`` of the model bench). The same fitted parameters,
evaluated in Python with the model's equations, agreed with the extracted
amplifier within 0.03 dB, so the fit was sound and the Verilog-A was not.
Two constructs compiled under OpenVAF without a message and gave wrong AC
results in ngspice. The drains' admittance was contributed as a current on
(OUTP, VDD), the branch that already carries the primary coil's voltage
contribution. And the second-order terms were first written as nested
``ddt()``, then as chains of derivative nodes, and the second chain's node
read zero.

Fix: the drains' admittance flows to VSS, which is the same AC ground, and
only V(OUTP) carries second-order terms, through one 1 S node holding
(jw/w0)^2 V(OUTP). First-order terms on V(OUTS) cost 0.006 dB of tank error at
code 0 (ff_hot). The model then agreed within 0.09 dB at all four corners
that were run (ss_hot 0.088 dB, ss_cold 0.077 dB, ff_hot 0.034 dB, ff_cold
0.044 dB).

11. M1's current moves 11 to 18 percent with the gain code
==========================================================

On the five-bit schematic (estimated wire loads) the bias bench gave M1
3.84 mA at code 0 and 4.35 mA at code 31 at tt, a change of 13.3 percent, and
10.9 to 18.3 percent over the five corners. X rises from 0.80 V to 1.05 V as
the cascodes turn on, because the same current then needs less gate-source
voltage across 33 fingers than across M2's two, while the mirror's MB1 sits at
its own gate voltage (0.83 V). M1 at L = 0.15 um had too little output
resistance to hold its current against that rise. The change of gm1 bends the
gain law and moves S11 with the code. An amplifier that forces MB1's drain to
X would be a feedback loop with its own supply, stability and start-up
benches, so it was not used.

Fix: M1 of 40 fingers of 3 um at L = 0.25 um and MB1 one such finger (1:40 is
kept), the gate-source MIM removed because M1's own Cgs has grown, and the
gate coil raised to 15.3 nH with the degeneration coil cut to 0.12 nH. The
change is 2.9 to 4.6 percent (ss_hot worst). L = 0.30 um held it near
3.4 percent but took the noise-figure rise to 1.7 to 2.1 dB, because gm over
Cgs fell by a further quarter. The larger gate coil costs 0.5 dB of noise
figure at code 0 (2.74 dB at tt, against the budget of 3.0 dB). The buffer's
copy of the reference had to follow MB1's new size, or the follower ran
over-biased (11.9 mW at tt). The figures at every corner are in the margin
record (Changes for margin, Section 7).

12. S21's phase spreads 32 degrees over the codes
=================================================

On the five-bit schematic the phase of S21 at 2.44 GHz rose by 31.8 degrees
from code 0 to code 31 at tt (29.9 to 34.5 degrees over the corners), tracking
the gain. A receiver's gain control that steps the code during a packet then
turns the signal's phase with each step. The spread was split into its parts
at tt with one diagnostic run each on copies of the circuit, none of them
committed. The phase of S21 was also cut into a chain (gate voltage, M1's
current, the cascode currents, OUTP, the buffer), whose parts add up to S21's
phase at every code. The runs are given in the table below.

=====================================================  ========  ==========================
Run                                                    Spread    Share it implies
=====================================================  ========  ==========================
as designed                                            31.8 deg
gate node driven from an ideal source                  17.4 deg  input loop, 14.4 deg
cascode currents against M1's current (from chain)     21.9 deg  X pole, about 22 deg
input AC-grounded, current into OUTP and OUTS          5.7 deg   tank, about 6 deg
k = 0 in the coils                                     37.0 deg  coupling removes 5 deg
=====================================================  ========  ==========================

Each part follows alpha/(1 + alpha): code 1 alone gives 9.2 degrees and code 4
gives 20.4. Both large parts come from the impedance at X, which falls as the
units turn on, directly (the X pole) and through M1's Cgd (the input loop).
With M1 at L = 0.25 um the runs gave 32.7, 18.8, 21.1 and 38.0 degrees, and
M1 itself added 2.3 degrees.

Fix: the compensation of the margin record (Changes for margin, Section 8). A
static network on OUTS turns the coupled current, whose share grows with the
code, and each unit's gate line releases a small trim from the tank as the
unit turns on. The spread on the extracted core is 7.6 degrees at tt and 14.4
degrees at worst (ff_cold), against 5 and 10 degrees. The rows stay open after
three recorded attempts, for these reasons. The coupled share,
alpha k/(1 + alpha k), rises more slowly with the code than the spread does,
so a network on OUTS alone bottomed out near 9 degrees at tt. The tank's
phase slope at 2.44 GHz is about four times steeper at ss, where the tank lies
near the band, than at ff, so a trim that holds ss_hot moves ff the other way.
An element at the gate node that holds the gate capacitance over the codes
removes the input loop's share but also the extra gate voltage that the last
codes get today, which cost 0.5 to 0.6 dB of noise-figure rise at ss_hot.
Capacitance at X was not tried, because it lets the steering noise through
uncancelled (the design review's DR-22).

13. A carry steps through code 0 with minimum drivers, and through the trims with scaled ones
=============================================================================================

With the first release's minimum inverters on the five-bit array, the dynamic
bench (a -50 dBm tone at 2.44 GHz, the pins switched together through 1 kohm)
gave an envelope 8.8 dB above both codes' levels on the 15-to-16 step at tt,
and 7.4 to 10.3 dB over the corners (schematic). GB4 carries 16 gate MIMs
against GB0's one, so the low bits turned off some 40 ns before GB4 turned
on, and for that time only M2 conducted: code 0. Lines that merely cross VDD/2
together are not enough either, because a unit takes its share against M2
only within about 0.2 V of VDD, so a rising line gains its current at the end
of its swing and a falling line loses it at the start.

Fix: each driver scaled to its line (2^k fingers) and made before broken. A
falling line stays near VDD until the rising lines have arrived and then
leaves slowly, so a carry passes through codes of lower gain, whose levels lie
within about 1 dB at the top of the law. Without the tank trims this held
every step within 0.88 dB at every corner (schematic). With them the
excursion is 0.88 to 1.47 dB on the extracted core, worst on the 15-to-16
carry: a trim is released once its line rises above VDD - Vt of its switch,
0.7 to 1 V below VDD and before its unit conducts, so for a few ns of each
carry every trim is off the tank, which moves up and deepens the dip. A
falling line that drops fast past the trims' re-attach point is no cure,
because the bit's trim node, left floating above that point, then discharges
at once through the trims into OUTP (a 3.9 dB dip at ss_hot with ideal
0.4 V/ns edges). The drivers were retimed twice (Changes for margin,
Section 10): the falling lines now cross the re-attach point slowly and one
bit after another, and a small PMOS leave pull-down takes them quickly out of
the units' conduction near VDD. The worst excursion fell to 1.10 dB (ss_hot),
with settling of up to 82 ns. Held with every trim off the tank and the
code-16 units on, the level alone lies 1.0 dB below code 16 at the ss
corners, so the row stays open; it needs trims that switch where their units
do, a change to the core.

14. The model bench stopped under the reversed-secondary fault
==============================================================

The faults check of the first whole run on the drawn five-bit core did not
catch the reversed secondary through the model: at ff_cold the model bench
exited with "the tank's -3 dB points are outside the sweep", and a crash is
no catch. The phase network loads the tank to a Q near 4.5 (8.2 in the first
release), and at ff the code-0 tank lies near 2.97 GHz, so with the fault its
upper -3 dB point lay beyond the tank testbench's 3.6 GHz end.

Fix: the tank testbench sweeps 1.2 to 4.4 GHz at the same 5 MHz step; the fit
band stays 2.2 to 3.0 GHz. The model's S21 error at tt and ff_cold moved by
less than 0.001 dB, and all four faults are caught (``signoff run
signoff/vglna.toml --only faults``).

15. Wiring on the drivers' slow nodes raised the code-step excursion
====================================================================

The first drawing of the gain-bit drivers gave an envelope excursion of
0.84 dB on the 7-to-8 step at tt and 1.18 dB at ss_hot (``signoff sim`` of the
dynamic bench with the drivers' layout, against 0.63 and 1.10 dB with the
schematic). The first-stage outputs (NB) are slow by design, and the pin, the
inverted node NC and the gate line each couple into NB. With every signal
capacitance of the extraction removed the excursion returned to 0.78 dB at
tt, and with only the NB capacitances removed to 0.78 dB as well, so the NB
wiring (5.1 fF on NB0) was the whole cause.

Fix: the devices of each row stand against the routing channel instead of
their taps, NB takes its own track nearest the PMOS, and the output stage's
head and pull-up stand at one end, so NB's track is about 3 um long (3.8 fF
on NB0, 10.3 fF on NB4). The excursion is 0.78 dB at tt and 1.15 dB at
ss_hot with the drawn drivers, against 0.78 and 1.10 dB with the schematic.
Bringing ss_hot back would need the drivers' widths trimmed again on the
extraction; the drivers are to be replaced by one driver a unit, so they
were not.

16. The first release's IIP3 arose in the test buffer
=====================================================

The first release's datasheet put its IIP3 at code 0 (-20.8 dBm at OUTP) in
the core. The two-tone bench read node by node on the extracted five-bit
core (Changes for margin, Section 11) showed the products at code 0 rising
from G to X to OUTP to RFOUT, and with the RFOUT port at 10 kohm those at
OUTP fell by 23.6 dB. The follower's current into the 50 ohm port at the
tones' envelope peaks exceeded its 1.33 mA of bias, and the distorted
gate-source voltage drove IM3 current through its gate capacitance back into
the tank, so the buffer set IIP3 at OUTP and, through X, at G too.

Fix: the follower's sink was raised to 40 copies of MB3 (3.52 mA) and the
follower widened to 26 x 5 um to hold its input capacitance and the tank
where they were (Changes for margin, Section 12). IIP3 at OUTP, code 0, rose
from -16.0 to -10.5 dBm in ``make twotone`` at tt on the extracted core
(-11.5 dBm once the buffer was drawn, Changes for margin, Section 14), and
the buffer now draws 3.80 mA at tt. It stays within the architecture's
4 mA for the buffer at 1.8 V and 27 C at every process corner (3.78 to
3.82 mA), the conditions of the power row, but draws 4.13 mA at ff_hot
(1.98 V, 85 C). At code 31 the products arise at X in the core and did not
move.

17. The drawn buffer lowered the tank and widened the phase spread at ss
=======================================================================

With the buffer taken from its layout instead of its netlist, the release
run gave a phase spread of 15.63 degrees at ss_hot and 12.55 at ss_cold,
against 13.82 and 10.72 degrees before (Changes for margin, Sections 12 and
14). The 10 fF of wiring on OUTP and the follower's drawn junctions lowered
the code-0 peak by 0.7 to 1.1 percent, which put the ss peaks at the band's
upper edge, where the phase of S21 at 2.44 GHz moves fastest with the code.

Fix: none. A smaller C_P would raise the ff peaks as well, where the spread
was the worst before, and the phase rows stand as missed after their three
recorded attempts. Every binding row and margin aim still holds.

18. A hold-repair delay cell leaked at ss_hot
=============================================

The first routed decoder had a ``dlygate4sd3_1`` from the flow's hold repair
on U15, the line that follows B4 alone. In ngspice that one cell drew
389 nA at ss_hot, against a few nA for the rest of the decoder, and it made
U15 about 0.4 ns later than the other lines. The kit's slow model of the
0.42/0.5 um hvt PMOS in that cell gives 397 nA of off-current at ss_hot
(18 nA at ss_cold, pA at tt and ff_hot), while the same device at L = 0.15
to 0.25 um, or 1 um wide at L = 0.5 um, leaks pA.

Fix: the flow's ``DONT_USE_CELLS`` keeps the delay-cell families out of the
decoder (``logic/config.mk``), so hold repair uses a plain buffer
(``clkbuf_2`` on U15). The decoder's static current is 0.27 and 4.5 nA at
codes 0 and 31 at tt, 0.23 and 6.1 nA at ss_hot and 3.6 and 17.4 nA at
ff_hot (``logic/vglna_decoder_check.sp`` through ``signoff sim``, the decoder
alone with 20 fF on each line).

19. The test command ended before its sign-off runs
===================================================

The test command was changed to start its four sign-off runs together and
wait for them with ``for job in $(jobs -p)``. Make runs a recipe in a shell
without job control, where ``jobs -p`` lists nothing, so the recipe waited for
nothing, printed the logs as far as they had got and exited 0. ``.ci/run`` on
a fresh clone reported 113 s and exit 0 while the runs went on in the
background, with no verdict printed.

Fix: the recipe keeps each run's process id from ``$!`` and waits on each,
failing on any run that fails; a two-job make file of one failing and one
passing job gave exit 2. The last line of the CI log is the amplifier's
verdict again.
