vglna steps: S21 of the 32 gain codes at 2.44 GHz
* ------------------------------------------------------------------------------
* steps.sp    Gain steps at 2.44 GHz, one mismatch sample a run
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna.spice

* ---- supply and reference ----
VDD   vdd  0  {vdd}
IREF  vdd  iref  100u

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
VPORT1  s1  0  dc 0  ac 1
RPORT1  s1  rfin   50  noisy=0
RPORT2  rfout  0   50  noisy=0

* ---- gain bits through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhigh = "$&v(vdd)"

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  ac lin 1 2.44e9 2.44e9
  wrdata ac_c{$code}.dat v(rfin) v(rfout)
  destroy all
end
.endc
.end
