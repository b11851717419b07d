vglna tran: power-up, -50 dBm tone at code 0, gain and supply power, logic and pin currents at codes 0 and 31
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

* ---- gain pins through 1 kohm ----
* code 0 from power-up, code 31 from tcode
.param tcode = 400n
.param tedge = 100p
VB0  d0  0  pwl(0 0  {tcode} 0  {tcode+tedge} {vdd})
VB1  d1  0  pwl(0 0  {tcode} 0  {tcode+tedge} {vdd})
VB2  d2  0  pwl(0 0  {tcode} 0  {tcode+tedge} {vdd})
VB3  d3  0  pwl(0 0  {tcode} 0  {tcode+tedge} {vdd})
VB4  d4  0  pwl(0 0  {tcode} 0  {tcode+tedge} {vdd})
RB0  d0  b0  1k
RB1  d1  b1  1k
RB2  d2  b2  1k
RB3  d3  b3  1k
RB4  d4  b4  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The gate feed settles in about 250 ns, so only 380 to 400 ns is kept. The
* run pauses at 400 ns for the tone record and the code 0 figures, then goes
* on at code 31 for the static currents there.
stop when time = 400n
tran 10p 460n 380n 10p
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

* ---- static logic and pin currents at code 0 ----
* The pins' current is what the five sources drive into the pull-downs, so it
* does not pass through VDD.
meas tran logic_c00 avg i(v.xdut.vlogic) from=383.6n to=400n
meas tran pin4_c00 avg i(VB4) from=383.6n to=400n
meas tran pin3_c00 avg i(VB3) from=383.6n to=400n
meas tran pin2_c00 avg i(VB2) from=383.6n to=400n
meas tran pin1_c00 avg i(VB1) from=383.6n to=400n
meas tran pin0_c00 avg i(VB0) from=383.6n to=400n

* ---- static logic and pin currents at code 31 ----
delete all
resume
meas tran logic_c31 avg i(v.xdut.vlogic) from=440n to=460n
meas tran pin4_c31 avg i(VB4) from=440n to=460n
meas tran pin3_c31 avg i(VB3) from=440n to=460n
meas tran pin2_c31 avg i(VB2) from=440n to=460n
meas tran pin1_c31 avg i(VB1) from=440n to=460n
meas tran pin0_c31 avg i(VB0) from=440n to=460n

let logic_current_c00_ua = 1e6 * logic_c00
let logic_current_c31_ua = 1e6 * logic_c31
let pin_current_c00_ua = -1e6 * (pin4_c00 + pin3_c00 + pin2_c00 + pin1_c00 + pin0_c00)
let pin_current_c31_ua = -1e6 * (pin4_c31 + pin3_c31 + pin2_c31 + pin1_c31 + pin0_c31)
echo "logic_current_c00_ua = $&logic_current_c00_ua"
echo "logic_current_c31_ua = $&logic_current_c31_ua"
echo "pin_current_c00_ua = $&pin_current_c00_ua"
echo "pin_current_c31_ua = $&pin_current_c31_ua"
.endc
.end
