* Transconductor with resistive feedback, potentially unstable
* ===========================================================================
* feedback_gm.cir : active two-port with Rollett K below 1
* ===========================================================================

* ---------------------------------------------------------------------------
* 50 ohm ports, noiseless
* ---------------------------------------------------------------------------
vport1 s1 0 dc 0 ac 1
rport1 s1 p1 50 noisy=0
vport2 s2 0 dc 0 ac 0
rport2 s2 p2 50 noisy=0

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
rin   p1 0  200  $ light loading, so K stays below 1
rout  p2 0  200  $ same as rin
rfb   p1 p2 1k  $ gives y12 = -1 mS
gm1   0  p2 p1 0 50m  $ non-inverting 50 mS, so y12 y21 is positive real

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven
ac lin 181 2.00e9 2.90e9
wrdata ac_band_p1_c00.dat v(p1) v(p2)
ac dec 20 0.1e9 10e9
wrdata ac_wide_p1_c00.dat v(p1) v(p2)

* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 181 2.00e9 2.90e9
wrdata ac_band_p2_c00.dat v(p1) v(p2)
ac dec 20 0.1e9 10e9
wrdata ac_wide_p2_c00.dat v(p1) v(p2)
.endc

.end
