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

XCORE   rfg  s  outp  outs  gm2  gb4  gb3  gb2  gb1  gb0  iref  0  vglna_core
XCOILS  rfin  rfg  s  outp  outs  vdd  0  vglna_coils
XGATES  b4  b3  b2  b1  b0  gm2  gb4  gb3  gb2  gb1  gb0  vdd  0  vglna_gates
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
