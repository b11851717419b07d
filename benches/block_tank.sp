vglna block_tank: impedance at OUTP and OUTS, input AC-grounded, buffer attached
* ------------------------------------------------------------------------------
* block_tank.sp    Drain impedance matrix of the assembled core, per code
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice

VDD     vdd  0  {vdd}
IREF    vdd  iref  100u

XCORE   rfg  s  outp  outs  gm2
+ gu30 gu29 gu28 gu27 gu26 gu25 gu24 gu23 gu22 gu21 gu20 gu19 gu18 gu17 gu16 gu15 gu14 gu13 gu12 gu11 gu10 gu09 gu08 gu07 gu06 gu05 gu04 gu03 gu02 gu01 gu00
+ iref  0  vglna_core
XCOILS  rfin  rfg  s  outp  outs  vdd  0  vglna_coils
XDECODER  b4  b3  b2  b1  b0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u09 u08 u07 u06 u05 u04 u03 u02 u01 u00
+ vdd  0  vglna_decoder
XGATES  b4  b3  b2  b1  b0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u09 u08 u07 u06 u05 u04 u03 u02 u01 u00
+ gm2
+ gu30 gu29 gu28 gu27 gu26 gu25 gu24 gu23 gu22 gu21 gu20 gu19 gu18 gu17 gu16 gu15 gu14 gu13 gu12 gu11 gu10 gu09 gu08 gu07 gu06 gu05 gu04 gu03 gu02 gu01 gu00
+ vdd  0  vglna_gates
XBUFFER outp  iref  rfout  vdd  0  vglna_buffer

* ---- source and load resistances, no drive ----
RPORT1  rfin   0  50
RPORT2  rfout  0  50

* ---- 1 A drives: v() reads the impedance matrix ----
IPRI    0  outp  dc 0  ac 1
ISEC    0  outs  dc 0  ac 0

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

  alter IPRI ac = 1
  alter ISEC ac = 0
  ac lin 641 1.2e9 4.4e9
  wrdata tank_p_c{$code}.dat v(outp) v(outs)
  destroy all
  alter IPRI ac = 0
  alter ISEC ac = 1
  ac lin 641 1.2e9 4.4e9
  wrdata tank_s_c{$code}.dat v(outp) v(outs)
  destroy all
end
.endc
.end
