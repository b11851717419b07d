* Matched 6.0206 dB pi attenuator, resistors at 290 K
* ===========================================================================
* pi_attenuator.cir : exact 2:1 voltage pad for S21 and NF checks
* ===========================================================================
.temp 16.85

* ---------------------------------------------------------------------------
* 50 ohm ports, noiseless
* ---------------------------------------------------------------------------
vport1 s1 0 dc 0 ac 1
rport1 s1 p1 50 noisy=0
vport2 s2 0 dc 0 ac 0
rport2 s2 p2 50 noisy=0

* ---------------------------------------------------------------------------
* Pad
* ---------------------------------------------------------------------------
rshunt1 p1 0  150  $ 50 (K+1)/(K-1) with K = 2
rseries p1 p2 37.5  $ 50 (K^2-1)/(2K) with K = 2
rshunt2 p2 0  150  $ same as rshunt1, so the pad is symmetric

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven
ac lin 181 2.00e9 2.90e9
wrdata ac_band_p1_c00.dat v(p1) v(p2)
ac dec 20 0.1e9 10e9
wrdata ac_wide_p1_c00.dat v(p1) v(p2)
noise v(p2) vport1 lin 3 2.40e9 2.48e9 1
setplot previous
wrdata noise_c00.dat onoise_spectrum
wrdata noise_contrib_c00.dat all

* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 181 2.00e9 2.90e9
wrdata ac_band_p2_c00.dat v(p1) v(p2)
ac dec 20 0.1e9 10e9
wrdata ac_wide_p2_c00.dat v(p1) v(p2)
.endc

.end
