=====================
Design review table
=====================

The plan was reviewed before any design work (round 1), again after the first
whole circuit ran at every corner (round 2), and once more by reading the plan
against the specification (round 3). Each finding below was fixed in the plan,
the circuit, the measurement or the sign-off configuration, or is waiting for
a part that is not built yet, as the last column says. Unless a line says
otherwise, its figures come from ``signoff run signoff/vglna.toml`` with every
row on the extracted core (capacitance only), at tt, ss_hot, ss_cold, ff_hot
and ff_cold, and from 30 mismatch samples at each corner where a row asks
for them.

1. Round 1
==========

The findings of round 1 and what covers them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - Tank and buffer noise at OUTP, 7.6 times larger at code 15, give a
       noise-figure rise of 1.9 to 3.6 dB at ss_hot with 15 dB of S21.
     - serious
     - Gain to OUTP raised: Lpri 5.0 nH (Q w0 Lpri = 767 ohm), buffer kept at
       1.5 mA.
     - rf at every corner, with the noise of each device written at codes 0
       and 15. Ran: rise 0.73 dB (ff_cold) to 1.24 dB (ss_hot), row nf_rise
       met. At code 15 and tt the gate coil gives 0.35 of F - 1, M2 0.40, the
       primary's loss 0.10, the bias resistor 0.06 and the buffer 0.04.
       Stretch row nf_rise_tt missed (1.09 dB against 1.0 dB).
   * - DR-2
     - The MIM corner moves the tank to 2.31 or 2.59 GHz and the far band edge
       loses 4 to 5 dB.
     - serious
     - S21 of about 24 dB at tt; the tank is tuned above the band at every
       corner (code-0 peak 2.52 GHz at ss_hot, 2.76 GHz at ff_hot).
     - rf prints S21 at both band edges and the peak. Ran: least S21 21.8 dB
       (ff_hot, 2.40 GHz). The crossings with the passives against the
       devices ran on the schematic and on the extracted core (Crossings
       outside the CI): least S21 19.5 dB (ff_lowv_hot). The model's tank fit
       has not run.
   * - DR-3
     - Capacitance on OUTS raises the coupling the gain law sees, and the
       range falls to 7.6 to 8.05 dB.
     - serious
     - Lsec set on the range and rise at ss_hot through the measured k_eff,
       1.30 nH. C_OUTS is 0.15 pF of wiring on the extracted core, 121 fF of
       it to X, beside the devices' own.
     - rf prints k_eff and range_db at every corner. Ran: k_eff 0.271
       (ff_cold) to 0.311 (ss_hot), range 9.01 dB (ss_hot) to 9.99 dB
       (ff_cold).
   * - DR-4
     - Capacitance on X shunts signal current at code 0, and X sits near
       0.4 V at ss_cold.
     - serious
     - Low-threshold cascodes of L = 0.2 um; M1 of 160 um with a 0.10 pF
       gate-source MIM. The X budget of revision 2 is replaced by the margin
       budget.
     - rf range_db at ss_hot and ss_cold: 9.01 and 9.85 dB, met. tran prints
       the operating point: at ss_cold M1 has Vgs 0.89 V and Vds 0.62 V, M2
       Vgs 1.00 V and Vds 0.98 V.
   * - DR-5
     - One decoupling capacitor per bit lets the steering gates follow X, and
       the 7-to-8 step is -0.2 dB.
     - serious
     - The same 0.30 pF MIM on every finger of M2 and of the cells, and M2's
       gate driven by its own driver with the input tied high.
     - steps with 30 mismatch samples at every corner. Ran: 7-to-8 step
       0.26 to 0.28 dB at the five corners in rf; least step under mismatch
       0.081 dB (ss_cold); rows monotonic, monotonic_mismatch and
       smallest_step_mismatch met.
   * - DR-6
     - A 1.5 mA follower loses 7 to 8 dB and clips at 75 mV, so a -40 dBm
       tone clips at ff_cold.
     - minor
     - A -50 dBm tone in tran.
     - tran gain against rf S21 at 2.44 GHz (signoff sim, extracted core).
       Ran: ff_cold 25.60 against 25.57 dB, tt 24.85 against 24.79 dB,
       within 0.5 dB. Ran again in the second generation's release run,
       with the buffer at 3.5 mA and drawn: ff_cold 25.42 against 25.39 dB,
       tt 25.03 against 24.98 dB.
   * - DR-7
     - The core's IIP3 is near -18 dBm against the -12 dBm stretch row.
     - minor
     - None in the core. The node-by-node two-tone run found the products
       at code 0 arising in the test buffer, not the core, so the buffer's
       sink was raised to 3.5 mA and its follower resized (Design failures,
       note 16).
     - Recorded two-tone run of the extracted core and the model's iip3_dbm.
       Ran on the first release (make twotone, model bench at tt): -20.8 dBm.
       Ran on the second generation with the resized buffer drawn (make
       twotone, 10 MHz spacing, tt): -11.5 dBm at OUTP, -17.3 dBm at RFOUT
       at code 0, the stretch row met in the release run; -6.0 and -9.3 dBm
       at code 31.
   * - DR-8
     - A dead LSB gives a step of exactly 0 dB, which passes the monotonic
       row.
     - minor
     - Rows of the project's own on the smallest step, at least 0.03 dB, at
       every corner and under mismatch (see DR-18).
     - faults: the planted stuck-LSB patch (bit 0's driver input tied high
       in the schematic and the layout) is caught by row smallest_step.
   * - DR-9
     - An open gain pin leaves its first inverter near its trip point.
     - minor
     - A pull-down of about 50 kohm on each pin.
     - pins at tt (signoff sim, extracted core). Ran: B0 open reads 0, with
       S21 24.79 dB and 5.26 mA, the same as B0 driven low; B0 at 0.9 V gives
       21.41 dB and 5.49 mA.
   * - DR-10
     - MOSFETs without junction areas lose about 0.5 dB of range against the
       extracted core.
     - minor
     - ad, as, pd and ps on every MOSFET, from 0.28 to 0.29 um strips; Magic
       extracts 3.36 um2 a finger against the schematic's 3.48 um2.
     - range_db and k_eff on the schematic against the extracted core
       (Section 4). Ran: the extracted core's range is 1.1 to 1.6 dB lower
       and k_eff 0.04 to 0.06 higher, outside the 0.3 dB and 0.02 asked. The
       junction areas agree; the difference is the wiring that no schematic
       estimate held (Section 4).
   * - DR-11
     - The transient is the longest run.
     - minor
     - 400 ns at 10 ps steps, only the last 20 ns written.
     - One tran run on the extracted core takes about 35 s; the two
       sign-off configurations together took 2 min 13 s on 8 cores.

2. Round 2
==========

The findings of round 2 and what covers them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-12
     - No margin before extraction: range 8.06 dB and rise 1.49 dB at ss_hot
       on the schematic.
     - serious
     - M2 of 2 fingers, Lpri 5.0 nH, tank tuned for the best worst case,
       cascodes of L = 0.2 um, gate coil retuned (Changes for margin).
     - rf at every corner on the schematic with estimated wire loads before
       drawing: range at least 9.15 dB, rise at most 1.19 dB, S11 at most
       -9.5 dB, all aims met. On the extracted core: range at least 9.01 dB,
       rise at most 1.24 dB, S11 at most -9.6 dB (Section 4).
   * - DR-13
     - The range depends on the tank's tuning, because code 15 peaks 2.5 to
       4 percent above code 0.
     - serious
     - Tuned for the worst of ss and ff. The cause was found (failure note 7):
       M2's output admittance at code 0, 45 fF and 0.40 mS at OUTP through
       its ro into the capacitance at X; k = 0 and ten times the gate
       decoupling left the shift (2.3 and 1.8 percent), the steering side
       driven alone peaked with the primary.
     - rf prints the peak at codes 0 and 15, the range at 2.40, 2.44 and
       2.48 GHz and the phase spread. Ran: code-15 peak 1.0 to 1.7 percent
       above code 0 (2.52 and 2.55 GHz at ss_hot), range at 2.48 GHz 8.51 dB
       (ss_hot).
   * - DR-14
     - Centring by the worst corner breaks ff_hot.
     - serious
     - Best worst case of ss and ff, M2 of 2 fingers; rf prints the gain
       from the source to OUTP.
     - rf at every corner and the four crossings. Ran: gain to OUTP 15.2
       (ff_hot) to 29.1 (ss_cold), 13.1 in the ss_rclow crossing; worst rise
       1.24 dB (ss_hot), 1.35 dB in the crossings.
   * - DR-15
     - Complementary steering pairs give uniform steps but a rise over the
       row.
     - serious
     - Withdrawn from the architecture.
     - None.
   * - DR-16
     - Model S21 on the tank's skirt at ff: a tank fit to 0.5 percent spends
       the row.
     - serious
     - Code 0 gets its own tank fit, to 0.15 percent and 2 percent in Q.
       Every code's drain admittance is fitted from 2.2 to 3.0 GHz, so that
       at ff the fit holds the tank's -3 dB points.
     - model bench at every corner (release run): S21 error 0.057 to 0.091 dB
       at code 0, tank peak within 0.09 percent and Q within 1.44 percent,
       the errors at 2.40 and 2.48 GHz printed. A fit band ending at 2.7 GHz
       had given a Q error of -4.4 percent at ff_hot.
   * - DR-17
     - The reversed secondary cannot move a code-0 figure of the model.
     - serious
     - The model fits k with its sign from the complex transimpedance.
     - faults: the reversed-secondary patch is caught by row nf_rise on the
       transistors (4.7 to 6.4 dB at the five corners), and again by
       model_k_fit through the model (reversed_secondary_model): k_fit turns
       to -0.31 and -0.32, and the model's own code-15 figures move with it
       (range 16.9 and 17.0 dB, rise 5.2 and 6.5 dB, read in the fault's logs
       at ss_cold and ff_hot).
   * - DR-18
     - A dead LSB and the monotonic row: the row passes or fails by residue.
     - minor
     - signoff refuses a goal as the check that catches a fault, so the
       project's goals on the smallest step became rows of its own
       configuration (smallest_step, smallest_step_mismatch, at least
       0.03 dB, every corner, 30 samples each).
     - faults: stuck_lsb caught by smallest_step (0 dB); it replaced the
       dead-LSB patch once the drivers were drawn. Healthy least step
       0.086 dB (rf) and 0.081 dB under mismatch (ss_cold) in the first
       release.
   * - DR-19
     - Range across the band, phase over the codes and the step table are
       not in any row.
     - minor
     - rf prints the range at the band edges and the phase spread, and steps
       prints the step table, for the datasheet.
     - Ran: range 8.51 to 10.20 dB over the band edges and corners, phase
       spread 30.6 to 34.1 degrees. The datasheet, Section 5, gives the step
       table, the range over the band and the phase spread per corner.

3. Round 3
==========

Round 3 read the plan against the specification and found the cases below.
Each one held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R3-1
     - The binding rows are set on extracted transistors, but the one table
       that held them judged the schematic, and the core's own configuration
       named no limits for the benches on the extracted core. A layout that
       adds 30 fF on OUTS could miss the range with DRC and LVS clean.
     - serious
     - ``signoff/vglna.toml`` takes the core's layout (capacitance-only
       extraction), so every row runs on the extracted core with the
       coils, drivers and buffer as schematic; the core's own configuration
       holds DRC, LVS and the tone gain through the extracted core.
     - Both configurations in CI. Ran: every binding row met on the extracted
       core; vglna_core signed off (DRC, LVS, tone gain 22.6 dB at ff_hot).
   * - R3-2
     - Mismatch ran at tt only, though range and monotonic gain must hold
       under mismatch at every corner; a 3-sigma part can miss at ss_hot.
     - serious
     - Rows of the project's own with 30 fixed-seed samples at each of the
       five corners: gain_range_mismatch_corners (at least 8 dB) and
       smallest_step_mismatch (at least 0.03 dB).
     - Ran: least range 8.90 dB (ss_hot, sample 21) over 150 samples, least
       step 0.081 dB (ss_cold).
   * - R3-3
     - A B0 driver cut from its pin leaves every even code equal to the next
       odd one; the smallest step is 0.0 dB, which passes the monotonic rows,
       and the range still passes.
     - minor
     - The smallest-step rows of DR-18, at 0.03 dB rather than the 0.02 dB
       suggested, with the dead-LSB fault planted in the gate drivers.
     - faults: stuck_lsb caught by smallest_step.

4. Schematic against the extracted core
=======================================

The table below gives the same circuit simulated from its schematic (``signoff
sim signoff/vglna.toml rf --schematic``, the core's blocks with junction areas
and no wire estimate) and with the extracted core (``signoff sim
signoff/vglna.toml rf``). Extraction found 183 fF on X (121 fF to OUTS, 34 fF
to S, 9 fF to OUTP) and 147 fF on OUTS (121 fF to X, 12 fF to VSS), against
the 20 fF estimated on each before drawing, plus 137 fF between G and RFG
(Cin's fringe), 42 fF on OUTP and 167 fF on G.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, schematic (dB)
     - Range, extracted (dB)
     - Rise, schematic (dB)
     - Rise, extracted (dB)
     - k_eff, schematic
     - k_eff, extracted
     - NF, schematic (dB)
     - NF, extracted (dB)
   * - tt
     - 11.34
     - 9.81
     - 1.23
     - 1.09
     - 0.223
     - 0.278
     - 2.21
     - 2.21
   * - ss_hot
     - 10.49
     - 9.01
     - 1.33
     - 1.24
     - 0.252
     - 0.311
     - 2.67
     - 2.75
   * - ss_cold
     - 11.30
     - 9.85
     - 0.92
     - 0.88
     - 0.224
     - 0.277
     - 1.75
     - 1.79
   * - ff_hot
     - 10.99
     - 9.41
     - 1.45
     - 1.22
     - 0.234
     - 0.294
     - 2.57
     - 2.54
   * - ff_cold
     - 11.50
     - 9.99
     - 0.86
     - 0.73
     - 0.217
     - 0.271
     - 1.69
     - 1.66

The schematic's S11 is -4.9 to -7.3 dB, because the gate coil is tuned with the
extracted input network. A copy of the schematic with only the 121 fF from X
to OUTS added gave a range of 10.11 dB at ss_hot, so that coupling accounts for
0.4 dB of the 1.5 dB, and the rest comes from the input network and the OUTP
wiring. The rows are judged on the extracted core only.

5. Round 4: the second generation
=================================

Round 4 read the plan of the second generation (five bits, phase
compensation, drivers that switch together) against the first release as
built. Its findings and what covers them are listed in the table below. The
figures come from ``signoff sim signoff/vglna.toml`` on the extracted core
(capacitance only) at the five corners, with the coils, drivers and buffer
from their netlists, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-20
     - Code 15 of five bits is alpha 7.5, where the range would read about
       7.9 dB at ss_hot.
     - serious
     - The rows' minimum-gain code is code 31; the locked rows say
       "minimum-gain code".
     - rf reads all 32 codes and prints the range and rise at code 30 beside
       code 31. Ran: range 9.37 (ss_hot) to 10.84 dB at code 31 and 9.30 to
       10.78 dB at code 30; rise 0.556 to 1.324 dB at code 31 and 0.559 to
       1.328 dB at code 30.
   * - DR-21
     - Centring the tank on the band doubles its share of the phase spread
       and costs range at ss_hot.
     - serious
     - The tank stays above the band; the spread was split into its parts
       first.
     - Diagnostic runs at tt (Design failures, note 12): input loop
       14.4 deg, X pole about 22 deg, tank about 6 deg, coupling removes
       5 deg. rf prints the spread at 2.40, 2.44 and 2.48 GHz. Ran: 7.6 deg
       at tt and 14.4 deg at worst (ff_cold); the phase rows stay open after
       three attempts (Changes for margin, Section 8).
   * - DR-22
     - Capacitance at X lets the steering noise through and takes the rise
       to about 1.8 dB.
     - serious
     - Nothing is added at X; the compensation is a network on OUTS and a
       trim per unit on the tank.
     - Each attempt ran rf at ss_hot with the last code's noise table first.
       The network takes 0.075 of F - 1 at code 31 and ss_hot. Ran: rise
       at most 1.324 dB (ff_hot), and 0.93 dB at tt, so the stretch row
       nf_rise_tt is met.
   * - DR-23
     - Minimum drivers slew GB4 far slower than GB0, so a carry passes
       through code 0 (+8.6 dB).
     - serious
     - Each driver scaled to its line and made before broken: a falling line
       stays near VDD until the rising lines are there, because a unit takes
       its share only within about 0.2 V of VDD, so equal crossings at VDD/2
       alone still pass through code 0.
     - dynamic steps 0-31, 15-16 and 7-8 and back under a -50 dBm tone. With
       minimum drivers the 15-to-16 step jumped 8.8 dB at tt (schematic).
       Ran: excursion 0.54 dB (ff_hot) to 1.10 dB (ss_hot), 0.78 dB at tt,
       settling within 82 ns; the tank trims, released at VDD - Vt before
       their units conduct, deepen the dip on a carry. The row
       code_step_excursion stays open after three recorded attempts
       (signoff/pending).
   * - DR-24
     - MB1's drain cannot follow X, so M1's current moves 13 percent over the
       codes at tt.
     - serious
     - M1 and MB1 at L = 0.25 um with 3 um fingers, no gate-source MIM,
       Lg 15.0 nH, Ldeg 0.12 nH; no amplifier loop.
     - bias prints M1's current at codes 0 and 31 at every corner. Ran:
       change 2.99 to 4.49 percent (ss_hot), 3.45 percent at tt; least
       headroom 0.27 V (ss_hot); every crossing within 4.5 percent.
   * - DR-25
     - A finger between M2's two would share their OUTP strip with OUTS.
     - minor
     - M2's two fingers at the centre on one OUTP strip, the B0 unit beside
       them, bits 1 to 4 mirrored about the centre, and the dummy at the X
       end sitting on X.
     - LVS of the redrawn core. Ran: matched, DRC zero in both decks,
       148.5 by 119.5 um.
   * - DR-26
     - The fifth bit adds 0.034 dB of ideal range, not 0.3 dB.
     - minor
     - The plan's figure corrected; the bit buys a first step of 2.3 dB
       instead of 3.4 dB.
     - rf. Ran: range at code 31 exceeds that at code 30 by 0.06 to 0.08 dB
       at every corner; the smallest step is 0.056 dB (ff_cold), against the
       project's row of 0.011 dB.

6. Round 5: the third generation
================================

Round 5 read the plan of the third generation: a gain-code decoder with one
line and one driver a unit, then steering pairs. The findings and what covers
them are listed in the table below. Figures come from
``signoff run signoff/vglna.toml`` at commit 33a8b2f on 2026-12-22 (core,
drivers and buffer extracted, the decoder as standard cells). DR-27 and DR-28
belong to the steering pairs, which are not built, and stay open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-27
     - A plain inverter for a pair's complement leaves both fingers of a pair
       off during a step, so X collapses and M1 enters triode.
     - serious
     - Each unit driver gives both outputs, made before broken (steering
       pairs, not built yet).
     - Open. The dynamic bench already prints the lowest X and M1's
       drain-source voltage less its estimated saturation voltage during each
       step. Ran, with single fingers: lowest X 0.58 V and margin 0.26 V at
       worst (ss_hot, 31 to 0), 0.79 and 0.50 V at tt.
   * - DR-28
     - The pairs' noise was taken at an S21 of 31 to 33 dB, where the buffer
       and the primary's loss hardly count.
     - serious
     - The tank chosen from runs at the S21 kept, with noise tables at codes
       0, 25 and 31 (steering pairs, not built yet).
     - Open.
   * - DR-29
     - A dynamic bench of every one-code step would run over an hour a
       corner.
     - serious
     - CI's dynamic bench holds eleven windows (0 to 31, 8 to 24 and 15 to
       16, each and back, two of them skewed, three short set-up windows),
       1,160 ns in all; every one-code step is ``make dynamic-all``, outside
       CI.
     - The first deck with the decoder as transistors was timed at tt before
       the list was fixed. Ran: about 11 minutes a corner on the extracted
       blocks with the five corners in parallel; the whole sign-off run of
       ``signoff/vglna.toml`` took 45 minutes, over the 30-minute aim for CI
       (``signoff/pending``). ``make dynamic-all`` is recorded in Changes for
       margin, Section 16.
   * - DR-30
     - Skew between the pins brings the carry back: on 15 to 16 with B4
       early the decoder reads code 31 meanwhile.
     - serious
     - The pins of one change must arrive within 1 ns (README, ports); the
       drivers' first stage is slow enough that a 1 ns glitch on a line does
       not turn its unit on.
     - The dynamic bench runs 15 to 16 with B4 1 ns early and 1 ns late.
       Ran: envelope excursion at most 0.19 dB (ff_hot, B4 early) and
       0.11 dB (ff_hot, B4 late); 0.02 and 0.05 dB at tt.
   * - DR-31
     - The pins' pull-downs exceed a static budget read as the drivers' own.
     - minor
     - The budget of 10 uA is the decoder's and drivers' current from VDD,
       read through a zero-volt source in the top level; the pins' current is
       printed apart.
     - tran prints both at codes 0 and 31. Ran: decoder and drivers 0.002
       and 0.08 uA at tt, 1.37 uA at worst (ss_cold, code 31); the five pins
       35.2 uA at code 31 at tt, 19.1 to 68.7 uA over the corners.
