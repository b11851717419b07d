vglna compression: one tone at 2.44 GHz swept in power, codes 0 and 31, amplitude at OUTP and RFOUT
* ------------------------------------------------------------------------------
* compression.sp    Single-tone gain compression, codes 0 and 31
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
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
* the EMF is set per power below
VTONE   s1  0  dc 0  sin(0 2m 2.44e9)
RPORT1  s1  rfin   50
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
  * each power below 0 dBm by its two-digit tag, as the file names want
  foreach tag 40 30 28 26 24 22 20 18 16 14 12

    * The circuit is reset before each tran, because a repeated tran otherwise
    * starts from a wrong initial point. The reset also drops the save list and
    * every alter, so both follow it.
    reset
    save v(xdut.outp) v(rfout)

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

    * ---- peak EMF for the available power ----
    let emf = 2*sqrt(100*1e-3*10^(-$tag/10))
    alter @VTONE[sin] = [ 0 $&emf 2.44e9 ]

    * ---- settle, then ten periods ----
    * At -2 dBm, 10 dB above the sweep, the tone at RFOUT still rose by
    * 0.02 dB between 60 and 160 ns, and at OUTP by less than 0.001 dB.
    tran 4p 65n 58n 4p
    wrdata compression_c{$code}_m{$tag}.dat v(xdut.outp) v(rfout)
    destroy all
  end
end
.endc
.end
