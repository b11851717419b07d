vglna rf: S-parameters, noise and stability over the 32 gain codes
* ------------------------------------------------------------------------------
* rf.sp    S-parameters and noise of vglna, all codes
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna.spice

* ---- coils and reference ----
* the values every figure assumes; the sensitivity targets set others with --at
.param kps = 0.3  qlg = 10  qld = 10  qlp = 10  qls = 10
.param iref_ua = 100

* ---- supply and reference ----
VDD   vdd  0  {vdd}
IREF  vdd  iref  {iref_ua*1u}

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna
+ kps={kps} qlg={qlg} qld={qld} qlp={qlp} qls={qls}

* ---- ports ----
* noiseless port resistors: the noise figure is taken against 4kT0Rs
VPORT1  s1  0  dc 0  ac 1
RPORT1  s1  rfin   50  noisy=0
VPORT2  s2  0  dc 0  ac 0
RPORT2  s2  rfout  50  noisy=0

* ---- gain bits through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhigh = "$&v(vdd)"

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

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

  * ---- port 1 driven ----
  alter VPORT1 ac = 1
  alter VPORT2 ac = 0
  ac lin 181 2.0e9 2.9e9
  wrdata ac_band_p1_c{$code}.dat v(rfin) v(rfout)
  if $code = 0
    wrdata ac_outp_c{$code}.dat v(xdut.outp)
  end
  ac dec 100 1e8 1e10
  wrdata ac_wide_p1_c{$code}.dat v(rfin) v(rfout)
  noise v(rfout) VPORT1 lin 3 2.40e9 2.48e9 1
  setplot previous
  wrdata noise_c{$code}.dat onoise_spectrum
  if $code = 0 or $code = 31
    wrdata noise_contrib_c{$code}.dat all
  end
  destroy all

  * ---- port 2 driven ----
  alter VPORT1 ac = 0
  alter VPORT2 ac = 1
  ac lin 181 2.0e9 2.9e9
  wrdata ac_band_p2_c{$code}.dat v(rfin) v(rfout)
  ac dec 100 1e8 1e10
  wrdata ac_wide_p2_c{$code}.dat v(rfin) v(rfout)
  destroy all
end
.endc
.end
