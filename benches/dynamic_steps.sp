vglna dynamic_steps: every one-code step in one direction under a -50 dBm tone
* ------------------------------------------------------------------------------
* dynamic_steps.sp    Every one-code step, upward or downward
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice
.include circuit/vglna.spice

* ---- supply and reference, from the operating point ----
VDD   vdd  0  {vdd}
IREF  vdd  iref  100u

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
* 2 mV peak open circuit into 50 ohm is -50 dBm available
VPORT1  s1  0  dc 0  sin(0 2m 2.44e9)
RPORT1  s1  rfin   50
RPORT2  rfout  0   50

* ---- code schedule ----
* The pins count one code a window from tstart: up from code 0 to 31 with
* direction = 1, down from 31 to 0 with direction = -1. Pin k toggles every
* 2^k windows, so each is one pulse train and the down count is the up count
* inverted. measure/dynamic.py holds the same schedules.
.param direction = 1
.csparam direction = {direction}
.param tstart = 20n     $ the tone settles from the operating point in about 8 ns
.param w      = 70n     $ holds the re-attach of a falling line at ss_hot
.param tedge  = 100p
.param vfrom  = {vdd * (1 - direction) / 2}
.param vto    = {vdd * (1 + direction) / 2}
.param tend   = {tstart + 31 * w}
.csparam tend = {tend}

* ---- gain pins through 1 kohm ----
*                  from     to     delay                 rise    fall    width           period
VB0  d0  0  pulse({vfrom}  {vto}  {tstart}              {tedge} {tedge} {1*w - tedge}   {2*w})
VB1  d1  0  pulse({vfrom}  {vto}  {tstart + 1*w}        {tedge} {tedge} {2*w - tedge}   {4*w})
VB2  d2  0  pulse({vfrom}  {vto}  {tstart + 3*w}        {tedge} {tedge} {4*w - tedge}   {8*w})
VB3  d3  0  pulse({vfrom}  {vto}  {tstart + 7*w}        {tedge} {tedge} {8*w - tedge}   {16*w})
VB4  d4  0  pulse({vfrom}  {vto}  {tstart + 15*w}       {tedge} {tedge} {16*w - tedge}  {32*w})
RB4  d4  b4  1k
RB3  d3  b3  1k
RB2  d2  b2  1k
RB1  d1  b1  1k
RB0  d0  b0  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- M1's saturation voltage ----
* 2 I/gm of the bias mirror's MB1 at 100 uA, as in benches/dynamic.sp
dc IREF 99u 101u 2u
let gm_ref = 2e-6 / (v(iref)[1] - v(iref)[0])
let vov_est = 2 * 100e-6 / gm_ref
set vov_est = "$&vov_est"
echo "m1_vov_est_v = $&vov_est"

* ---- code steps ----
* the 10 ps ceiling gives 41 points a period of the tone
save v(rfout) v(xdut.xcore.x) v(xdut.s)
tran 10p $&tend 0 10p
let m1_vov = 0 * v(xdut.s) + $vov_est

* The record's name tells the measurement which way the code ran.
if direction > 0
  wrdata dynamic_up.dat v(rfout) v(xdut.xcore.x) v(xdut.s) m1_vov
else
  wrdata dynamic_down.dat v(rfout) v(xdut.xcore.x) v(xdut.s) m1_vov
end
.endc
.end
