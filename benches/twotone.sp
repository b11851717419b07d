vglna twotone: two tones at 2.44 and 2.45 GHz, codes 0 and 31, amplitudes at G, X, OUTP and RFOUT
* ------------------------------------------------------------------------------
* twotone.sp    Two-tone intermodulation node by node, codes 0 and 31
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice
.include circuit/vglna.spice

* ---- supply and reference ----
* DC supply, so the transient starts from the operating point
* iref_ua is set to other values only by the reference-mode target
.param iref_ua = 100
VDD   vdd  0  {vdd}
IREF  vdd  iref  {iref_ua*1u}

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
* two tones in series behind one 50 ohm; each EMF is set per power below
VTONE1  s1  0   dc 0  sin(0 0.632456m 2.44e9)
VTONE2  s2  s1  dc 0  sin(0 0.632456m 2.45e9)
RPORT1  s2  rfin   50
RPORT2  rfout  0   50

* ---- gain bits through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhigh = "$&v(vdd)"
destroy all

foreach code 00 31
  foreach power -50 -45 -40 -35 -30

    * The circuit is reset before each tran, because a repeated tran otherwise
    * starts from a wrong initial point (OUTP near -0.2 V) and rings for long.
    * The reset also drops the save list and every alter, so both follow it.
    reset
    save v(xdut.xcore.g) v(xdut.xcore.x) v(xdut.outp) v(rfout)

    * ---- gain code ----
    let bit0 = $vhigh * ($code - 2*floor($code/2))
    let bit1 = $vhigh * (floor($code/2) - 2*floor($code/4))
    let bit2 = $vhigh * (floor($code/4) - 2*floor($code/8))
    let bit3 = $vhigh * (floor($code/8) - 2*floor($code/16))
    let bit4 = $vhigh * floor($code/16)
    alter VB0 dc = $&bit0
    alter VB1 dc = $&bit1
    alter VB2 dc = $&bit2
    alter VB3 dc = $&bit3
    alter VB4 dc = $&bit4

    * ---- peak EMF for the available power per tone ----
    let emf = 2*sqrt(100*1e-3*10^($power/10))
    alter @VTONE1[sin] = [ 0 $&emf 2.44e9 ]
    alter @VTONE2[sin] = [ 0 $&emf 2.45e9 ]

    * ---- settle, then one 100 ns window ----
    * At -30 dBm, codes 0 and 31, every product held within 0.05 dB once the
    * window began after 50 ns. Against a 2 ps step, 4 ps moved the products
    * at -40 dBm by up to 0.05 dB at OUTP and RFOUT and 0.2 dB at G. Storage
    * starts 5 ns early because ngspice keeps the first point at or after
    * tstart, and the last 100 ns are read.
    tran 4p 160n 55n 4p
    let tag = -$power
    wrdata twotone_c{$code}_m{$&tag}.dat v(xdut.xcore.g) v(xdut.xcore.x) v(xdut.outp) v(rfout)
    destroy all
  end
end
.endc
.end
