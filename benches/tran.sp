vglna tran: power-up, -50 dBm tone at code 0, gain and supply power
* ------------------------------------------------------------------------------
* tran.sp    Transient from power-up with a 2.44 GHz tone
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice
.include circuit/vglna.spice

* ---- supply ramped from zero, and reference ----
* iref_ua is set to other values only by the reference-mode target
.param iref_ua = 100
VDD   vdd  0  pwl(0 0 20n {vdd})
IREF  vdd  iref  {iref_ua*1u}

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
* 2 mV peak open circuit into 50 ohm is -50 dBm available
VPORT1  s1  0  dc 0  sin(0 2m 2.44e9)
RPORT1  s1  rfin   50
RPORT2  rfout  0   50

* ---- gain bits at code 0, through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the gate feed settles in about 250 ns, so only the last 20 ns are kept
tran 10p 400n 380n 10p
wrdata tran.dat v(rfout)

* ---- settled supply power ----
meas tran supply_current avg i(VDD) from=383.6n to=400n
meas tran supply_voltage avg v(vdd) from=383.6n to=400n
let power = -supply_current*supply_voltage*1000
echo "power_mw = $&power"

* ---- operating point of M1 and M2 ----
meas tran vg1 avg v(xdut.xcore.g) from=383.6n to=400n
meas tran vs1 avg v(xdut.s) from=383.6n to=400n
meas tran vx avg v(xdut.xcore.x) from=383.6n to=400n
meas tran vg2 avg v(xdut.gm2) from=383.6n to=400n
meas tran vd2 avg v(xdut.outp) from=383.6n to=400n
let m1_vgs = vg1 - vs1
let m1_vds = vx - vs1
let m2_vgs = vg2 - vx
let m2_vds = vd2 - vx
echo "m1_vgs_v = $&m1_vgs"
echo "m1_vds_v = $&m1_vds"
echo "m2_vgs_v = $&m2_vgs"
echo "m2_vds_v = $&m2_vds"
.endc
.end
