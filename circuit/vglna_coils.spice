* ------------------------------------------------------------------------------
* vglna_coils.spice    Lumped gate, degeneration and transformer coils
* ------------------------------------------------------------------------------
* Each coil is an ideal inductor with the series resistance that sets its Q
* at 2.44 GHz (R = 2 pi f0 L / Q). The dots of the transformer are at the drain
* ends (OUTP, OUTS), so the steered current adds to the primary flux.
* The coils are the user's, outside the IP. The instance parameters set the
* coupling and each coil's Q (10 and 0.3 are the values every figure assumes),
* so that a bench can run the amplifier with other coils.

.subckt vglna_coils RFIN RFG S OUTP OUTS VDD VSS kps=0.3 qlg=10 qld=10 qlp=10 qls=10
.param f0 = 2.44e9 twopi = 6.283185307
.param lgate = 15.0n   $ tunes Cgs with Cin, S11 balanced between codes 0 and 31
.param ldeg  = 0.12n   $ Re Zin near 50 ohm with the gate coil's loss
.param lpri  = 5.00n   $ Q w0 Lpri = 767 ohm: tank and buffer noise small at code 31
.param lsec  = 2.60n   $ with the OUTS phase network, range held at ss_hot (see below)

* gate coil
LG   RFIN  NLG   {lgate}
RLG  NLG   RFG   {twopi*f0*lgate/qlg}

* degeneration coil
LD   S     NLD   {ldeg}
RLD  NLD   VSS   {twopi*f0*ldeg/qld}

* transformer
LP   OUTP  NLP   {lpri}
RLP  NLP   VDD   {twopi*f0*lpri/qlp}
LS   OUTS  NLS   {lsec}
RLS  NLS   VDD   {twopi*f0*lsec/qls}
KPS  LP    LS    {kps}
* Lsec is set on the range and noise-figure rise at the worst corner (ss_hot),
* read through the measured k_eff = ((1 + alpha) G15/G0 - 1)/alpha (0.28 at tt
* on the extracted core), not on k sqrt(Lsec/Lpri)/(1 - w0^2 Lsec C_OUTS), which
* reads near 0.18 here. A larger Lsec trades range for a smaller rise.
* The phase network on OUTS (vglna_load) takes part of the steered current
* away from the secondary and turns the rest; 2.6 nH restores the coupling that
* it costs.

.ends vglna_coils
