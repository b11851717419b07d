vglna block_buffer: follower gain, output impedance and noise into 50 ohm
* ------------------------------------------------------------------------------
* block_buffer.sp    Test buffer driven at OUTP from its supply level
* ------------------------------------------------------------------------------
.include circuit/vglna_bias.spice
.include circuit/vglna_buffer.spice

VDD     vdd  0  {vdd}
IREF    vdd  iref  100u

* OUTP sits at the supply through the primary
XBIAS   iref  g  0  vglna_bias
XBUFFER outp  iref  rfout  vdd  0  vglna_buffer
VIN     outp  0  dc {vdd}  ac 1
RLOAD   rfout  0  50  noisy=0
IOUT    0  rfout  dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 201 2.0e9 3.0e9
wrdata buffer_gain.dat v(rfout)
noise v(rfout) VIN lin 3 2.40e9 2.48e9 1
setplot previous
wrdata buffer_noise.dat onoise_spectrum
destroy all
alter VIN ac = 0
alter IOUT ac = 1
ac lin 201 2.0e9 3.0e9
wrdata buffer_zout.dat v(rfout)
.endc
.end
