* Series 100 ohm then shunt 50 ohm, port 1 on the series side
* ===========================================================================
* ladder_forward.cir : asymmetric resistive two-port, forward order
* ===========================================================================

* ---------------------------------------------------------------------------
* 50 ohm ports, noiseless
* ---------------------------------------------------------------------------
vport1 s1 0 dc 0 ac 1
rport1 s1 p1 50 noisy=0
vport2 s2 0 dc 0 ac 0
rport2 s2 p2 50 noisy=0

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
rseries p1 p2 100  $ unequal to rshunt, so S11 and S22 differ
rshunt  p2 0  50  $ port 2 side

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
