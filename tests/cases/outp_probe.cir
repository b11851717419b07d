* Inner output node of a subcircuit, probed as the rf bench does
* ===========================================================================
* outp_probe.cir : V(OUTP) inside XDUT for the av_outp check
* ===========================================================================

* ---------------------------------------------------------------------------
* 50 ohm ports, noiseless
* ---------------------------------------------------------------------------
vport1 s1 0 dc 0 ac 1
rport1 s1 rfin 50 noisy=0
rport2 rfout 0 50 noisy=0

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
.subckt amp IN OUT
rin   in   0    50    $ matched, so V(IN) is half the source
gm1   0    outp in 0  100m  $ 100 mS, current flows into OUTP
rload outp 0    100   $ gives |V(OUTP)| = 0.5 * 0.1 * 100 = 5
ebuf  out  0    outp 0  0.1  $ ideal buffer, so the port does not load OUTP
.ends amp

xdut rfin rfout amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven
ac lin 181 2.00e9 2.90e9
wrdata ac_outp_c00.dat v(xdut.outp)
.endc

.end
