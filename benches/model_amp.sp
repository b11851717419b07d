vglna model_amp: S-parameters and noise of the amplifier at codes 0 and 31
* ------------------------------------------------------------------------------
* model_amp.sp    Transistor reference for the model, codes 0 and 31
* ------------------------------------------------------------------------------
* measure.model rewrites the kps line to run the amplifier with other coils.
.include circuit/vglna_core.spice
.include circuit/vglna.spice

VDD   vdd  0  {vdd}
IREF  vdd  iref  100u

.param kps = 0.3
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna  kps={kps}

VPORT1  s1  0  dc 0  ac 1
RPORT1  s1  rfin   50  noisy=0
VPORT2  s2  0  dc 0  ac 0
RPORT2  s2  rfout  50  noisy=0

.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhigh = "$&v(vdd)"

foreach code 00 31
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

  alter VPORT1 ac = 1
  alter VPORT2 ac = 0
  ac lin 181 2.0e9 2.9e9
  wrdata ac_band_p1_c{$code}.dat v(rfin) v(rfout)
  noise v(rfout) VPORT1 lin 3 2.40e9 2.48e9 1
  setplot previous
  wrdata noise_c{$code}.dat onoise_spectrum
  destroy all

  alter VPORT1 ac = 0
  alter VPORT2 ac = 1
  ac lin 181 2.0e9 2.9e9
  wrdata ac_band_p2_c{$code}.dat v(rfin) v(rfout)
  destroy all
end
.endc
.end
