vglna twotone: two tones at 2.44 and 2.445 GHz, code 0, amplitudes at OUTP
* ------------------------------------------------------------------------------
* twotone.sp    Two-tone intermodulation at OUTP, maximum gain
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice
.include circuit/vglna.spice

* ---- supply and reference ----
* DC supply, so the transient starts from the operating point
VDD   vdd  0  {vdd}
IREF  vdd  iref  100u

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
* two tones in series behind one 50 ohm; each EMF is set per power below
VTONE1  s1  0   dc 0  sin(0 0.632456m 2.44e9)
VTONE2  s2  s1  dc 0  sin(0 0.632456m 2.445e9)
RPORT1  s2  rfin   50
RPORT2  rfout  0   50

* ---- gain bits at code 0, through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(rfin)

foreach power -60 -55 -50 -45 -40 -35 -30

  * ---- peak EMF for the available power per tone ----
  * The circuit is reset before each tran, because a repeated tran otherwise
  * starts from a wrong initial point (OUTP near -0.2 V) and rings for long.
  reset
  let emf = 2*sqrt(100*1e-3*10^($power/10))
  alter @VTONE1[sin] = [ 0 $&emf 2.44e9 ]
  alter @VTONE2[sin] = [ 0 $&emf 2.445e9 ]

  * ---- settle, then one 200 ns window ----
  * At -30 dBm the third-order products moved by less than 1e-4 once the
  * window began after 200 ns. Storage starts 5 ns early because ngspice
  * keeps the first point at or after tstart, and the last 200 ns are read.
  tran 2p 400n 195n 2p
  let tag = -$power
  wrdata twotone_m{$&tag}.dat v(xdut.outp) v(rfin)
  destroy all
end
.endc
.end
