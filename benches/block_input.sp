vglna block_input: input stage with its coils, cascodes into AC ground, per code
* ------------------------------------------------------------------------------
* block_input.sp    Input stage and current split into the drains
* ------------------------------------------------------------------------------
* X lies inside the drawn core, so the input stage is driven through its coils
* from a 50 ohm source and loaded by the cascodes, whose drains are held at
* the supply. The drain currents give gm1 and the split of every code. Each
* drain is then driven in turn with the source at rest, which gives the
* reverse path from the drains through X to the input.
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice

VDD    vdd  0  {vdd}
IREF   vdd  iref  100u

XCORE  rfg  s  outp  outs  gm2
+ gu30 gu29 gu28 gu27 gu26 gu25 gu24 gu23 gu22 gu21 gu20 gu19 gu18 gu17 gu16 gu15 gu14 gu13 gu12 gu11 gu10 gu09 gu08 gu07 gu06 gu05 gu04 gu03 gu02 gu01 gu00
+ iref  0  vglna_core
XCOILS rfin  rfg  s  vdd  vdd  vdd  0  vglna_coils
XDECODER b4  b3  b2  b1  b0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u09 u08 u07 u06 u05 u04 u03 u02 u01 u00
+ vdd  0  vglna_decoder
XGATES b4  b3  b2  b1  b0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u09 u08 u07 u06 u05 u04 u03 u02 u01 u00
+ gm2
+ gu30 gu29 gu28 gu27 gu26 gu25 gu24 gu23 gu22 gu21 gu20 gu19 gu18 gu17 gu16 gu15 gu14 gu13 gu12 gu11 gu10 gu09 gu08 gu07 gu06 gu05 gu04 gu03 gu02 gu01 gu00
+ vdd  0  vglna_gates

* ---- drains at the supply, currents read as 1 ohm transresistances ----
VDRP   vdd  outp  0
VDRS   vdd  outs  0
HDRP   ip  0  VDRP  1
HDRS   is  0  VDRS  1
HSUM   it  0  poly(2)  VDRP  VDRS  0  1  1

* ---- noiseless 50 ohm source ----
VPORT1 s1  0  dc 0  ac 1
RPORT1 s1  rfin  50  noisy=0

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

  * ---- forward: source driven, drains at AC ground ----
  alter VPORT1 ac = 1
  alter VDRP ac = 0
  alter VDRS ac = 0
  ac lin 201 2.0e9 3.0e9
  wrdata input_c{$code}.dat v(rfin) v(ip) v(is) v(xcore.x)
  destroy all

  * ---- reverse: one drain driven, source at rest ----
  alter VPORT1 ac = 0
  alter VDRP ac = 1
  ac lin 201 2.0e9 3.0e9
  wrdata reverse_p_c{$code}.dat v(outp) v(rfin) v(xcore.x)
  destroy all
  alter VDRP ac = 0
  alter VDRS ac = 1
  ac lin 201 2.0e9 3.0e9
  wrdata reverse_s_c{$code}.dat v(outs) v(rfin) v(xcore.x)
  destroy all
  alter VDRS ac = 0
  alter VPORT1 ac = 1

  * ---- noise of the OUTP, OUTS and summed drain currents ----
  noise v(ip) VPORT1 lin 3 2.40e9 2.48e9 1
  setplot previous
  wrdata noise_p_c{$code}.dat onoise_spectrum
  destroy all
  noise v(is) VPORT1 lin 3 2.40e9 2.48e9 1
  setplot previous
  wrdata noise_s_c{$code}.dat onoise_spectrum
  destroy all
  noise v(it) VPORT1 lin 3 2.40e9 2.48e9 1
  setplot previous
  wrdata noise_t_c{$code}.dat onoise_spectrum
  destroy all
end
.endc
.end
