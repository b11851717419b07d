* Matched through for the tran gain, -50 dBm at 2.44 GHz
* ===========================================================================
* tran_through.cir : 50 ohm source into a 50 ohm load, 0 dB
* ===========================================================================

* ---------------------------------------------------------------------------
* Source and load
* ---------------------------------------------------------------------------
vsrc  src 0 dc 0 sin(0 2m 2.44e9)  $ 2 mV open-circuit peak, -50 dBm available
rsrc  src rfout 50                 $ source impedance
rload rfout 0 50                   $ matched load, so the power gain is 0 dB

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20.5n
wrdata tran.dat v(src) v(rfout)
.endc

.end
