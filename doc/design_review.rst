=====================
Design review table
=====================

The plan was reviewed before any design work, and each finding below was
fixed in the plan or in the circuit. The last column names the test or run
that covers the finding, whether it has run, and what it showed. Every figure
comes from the schematic (no layout is drawn yet): the corner figures from
``signoff run signoff/vglna.toml`` at tt, ss_hot, ss_cold, ff_hot and ff_cold,
and the pin cases from ``make pins`` at tt.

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
     - Gain to OUTP raised (Lpri 3.1 nH, S21 25.4 dB at tt); buffer kept at
       1.5 mA.
     - rf at every corner, with the noise of each device written at codes 0
       and 15. Ran: rise 1.19 dB (tt) to 1.49 dB (ss_hot), row nf_rise met.
       At code 15 the main cascode M2 gives the largest part. Stretch row
       nf_rise_tt missed (1.19 dB against 1.0 dB).
   * - DR-2
     - The MIM corner moves the tank to 2.31 or 2.59 GHz and the far band edge
       loses 4 to 5 dB.
     - serious
     - S21 of about 25 dB at tt gives the margin; the model is to fit the tank
       to 0.5 percent.
     - rf at ss_hot and ff_hot prints S21 at both band edges and the peak.
       Ran: ss_hot peak 2.304 GHz, 20.3 dB at 2.48 GHz; ff_hot peak 2.517 GHz,
       24.7 dB at 2.40 GHz. The crossings (ss with low passives, ff with high
       passives) and the model have not run.
   * - DR-3
     - Capacitance on OUTS raises the coupling the gain law sees, and the
       range falls to 7.6 to 8.05 dB.
     - serious
     - Lsec set on the measured k_eff ((1 + alpha) G15/G0 - 1)/alpha = 0.30
       at tt, Lsec = 1.10 nH. C_OUTS is 0.31 to 0.38 pF, over the 150 fF
       budget, because the fingers were widened for DR-4.
     - rf prints k_eff and range_db at every corner. Ran on the schematic:
       k_eff 0.299 at tt (0.216 to 0.335 over the corners), range 8.06 dB
       (ss_hot) to 10.85 dB (ff_cold). The extracted core has not run.
   * - DR-4
     - Capacitance on X shunts signal current at code 0, and X sits near
       0.4 V at ss_cold.
     - serious
     - Low-threshold cascodes; M1 cut to 160 um with a 0.10 pF gate-source
       MIM, because M1's Cgd feeds the swing of X back to its gate. The X
       budget (w0 C_X under 0.2 gm2) is not met: at code 0 X shows 0.93 pF
       against an effective gm2 of 17 mS.
     - rf range_db at ss_hot and ss_cold: 8.06 and 8.30 dB, met. tran prints
       the operating point: at ss_cold M1 has Vgs 0.89 V and Vds 0.70 V, M2
       Vgs 0.92 V and Vds 0.90 V.
   * - DR-5
     - One decoupling capacitor per bit lets the steering gates follow X, and
       the 7-to-8 step is -0.2 dB.
     - serious
     - The same 0.30 pF MIM on every finger of M2 and of the cells, and M2's
       gate driven by its own driver with the input tied high.
     - steps with 30 mismatch samples at tt. Ran: 7-to-8 step 0.21 to
       0.29 dB, smallest step 0.071 dB, rows monotonic and monotonic_mismatch
       met.
   * - DR-6
     - A 1.5 mA follower loses 7 to 8 dB and clips at 75 mV, so a -40 dBm
       tone clips at ff_cold.
     - minor
     - A -50 dBm tone in tran.
     - tran gain against rf S21 at 2.44 GHz. Ran: ff_cold 27.97 against
       28.01 dB, tt 25.94 against 26.08 dB, within 0.5 dB.
   * - DR-7
     - The core's IIP3 is near -18 dBm against the -12 dBm stretch row.
     - minor
     - None in the circuit; the stretch row is to be printed as missed.
     - Recorded two-tone run of the extracted core and the model's iip3_dbm.
       Not run: no layout and no model yet.
   * - DR-8
     - A dead LSB gives a step of exactly 0 dB, which passes the monotonic
       row.
     - minor
     - Goals of at least 0.03 dB on the monotonic rows (a third of the
       smallest ideal step).
     - The goals ran and pass (least step 0.071 dB). The planted dead-bit
       fault that the goals must catch is not written yet.
   * - DR-9
     - An open gain pin leaves its first inverter near its trip point.
     - minor
     - A pull-down of about 50 kohm on each pin.
     - pins at tt. Ran: B0 open reads 0, with S21 26.08 dB and 5.53 mA, the
       same as B0 driven low; B0 at 0.9 V gives 23.05 dB and 5.66 mA.
   * - DR-10
     - MOSFETs without junction areas lose about 0.5 dB of range against the
       extracted core.
     - minor
     - ad, as, pd and ps on every MOSFET, from 0.29 um shared diffusion
       strips.
     - range_db and k_eff on the schematic against the extracted core. Not
       run: the core is not drawn yet.
   * - DR-11
     - The transient is the longest run.
     - minor
     - 400 ns at 10 ps steps, only the last 20 ns written.
     - One tran run at tt took 15 to 29 s and one rf run 4 to 5 s on the
       schematic; the whole CI run took 70 s on 8 cores.
