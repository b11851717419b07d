vglna dynamic: gain code stepped under a -50 dBm tone, envelope, phase, X and M1's headroom
* ------------------------------------------------------------------------------
* dynamic.sp    Gain-code steps while a 2.44 GHz tone runs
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
* Window k starts at tk and holds the code given; the code before t1 is 0.
* Windows 3, 6 and 10 only set up the next step. Windows 3 and 6 raise lines,
* which settle sooner, and are shorter. Window 10 lowers GU15, which must pass
* the trim's re-attach point before the last step. B4 trails the other pins by
* tskew into window 9 and leads them by tskew into window 11.
* measure/dynamic.py holds the same schedule.
*
*   window   1   2   3   4   5   6   7   8   9      10  11
*   code     31  0   8   24  8   15  16  15  16     15  16
*   length   w   w   ws  w   w   ws  w   w   w      w   w
*   B4                                       late       early
.param tstart = 20n     $ the tone settles from the operating point in about 8 ns
.param w      = 100n    $ holds the 76 ns settling of 31 to 0 at ss_hot
.param ws     = 60n     $ holds the 34 ns settling of 0 to 8 at ss_cold
.param tedge  = 100p
.param tskew  = 1n
.param t1  = {tstart}
.param t2  = {t1 + w}
.param t3  = {t2 + w}
.param t4  = {t3 + ws}
.param t5  = {t4 + w}
.param t6  = {t5 + w}
.param t7  = {t6 + ws}
.param t8  = {t7 + w}
.param t9  = {t8 + w}
.param t10 = {t9 + w}
.param t11 = {t10 + w}
.param tend = {t11 + w}
.csparam tend = {tend}

* ---- gain pins through 1 kohm ----
VB4  d4  0  pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0
+                    {t4} 0  {t4+tedge} {vdd}  {t5} {vdd}  {t5+tedge} 0
+                    {t7} 0  {t7+tedge} {vdd}  {t8} {vdd}  {t8+tedge} 0
+                    {t9+tskew} 0  {t9+tskew+tedge} {vdd}  {t10} {vdd}  {t10+tedge} 0
+                    {t11} 0  {t11+tedge} {vdd})
VB3  d3  0  pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0
+                    {t3} 0  {t3+tedge} {vdd}  {t7} {vdd}  {t7+tedge} 0
+                    {t8} 0  {t8+tedge} {vdd}  {t9} {vdd}  {t9+tedge} 0
+                    {t10} 0  {t10+tedge} {vdd}  {t11+tskew} {vdd}  {t11+tskew+tedge} 0)
VB2  d2  0  pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0
+                    {t6} 0  {t6+tedge} {vdd}  {t7} {vdd}  {t7+tedge} 0
+                    {t8} 0  {t8+tedge} {vdd}  {t9} {vdd}  {t9+tedge} 0
+                    {t10} 0  {t10+tedge} {vdd}  {t11+tskew} {vdd}  {t11+tskew+tedge} 0)
VB1  d1  0  pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0
+                    {t6} 0  {t6+tedge} {vdd}  {t7} {vdd}  {t7+tedge} 0
+                    {t8} 0  {t8+tedge} {vdd}  {t9} {vdd}  {t9+tedge} 0
+                    {t10} 0  {t10+tedge} {vdd}  {t11+tskew} {vdd}  {t11+tskew+tedge} 0)
VB0  d0  0  pwl(0 0  {t1} 0  {t1+tedge} {vdd}  {t2} {vdd}  {t2+tedge} 0
+                    {t6} 0  {t6+tedge} {vdd}  {t7} {vdd}  {t7+tedge} 0
+                    {t8} 0  {t8+tedge} {vdd}  {t9} {vdd}  {t9+tedge} 0
+                    {t10} 0  {t10+tedge} {vdd}  {t11+tskew} {vdd}  {t11+tskew+tedge} 0)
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
* 2 I/gm of the bias mirror's MB1 at 100 uA stands for M1's (same current
* density), as in benches/bias.sp; gm is taken from two operating points at
* 99 and 101 uA. It reads above the model's Vdsat, so the margin errs low.
dc IREF 99u 101u 2u
let gm_ref = 2e-6 / (v(iref)[1] - v(iref)[0])
let vov_est = 2 * 100e-6 / gm_ref
set vov_est = "$&vov_est"
echo "m1_vov_est_v = $&vov_est"

* ---- code steps ----
* the 10 ps ceiling gives 41 points a period of the tone
save v(rfout) v(xdut.xcore.x) v(xdut.s) v(xdut.gu14) v(xdut.gu15) v(xdut.gu16)
tran 10p $&tend 0 10p
let m1_vov = 0 * v(xdut.s) + $vov_est
wrdata dynamic.dat v(rfout) v(xdut.xcore.x) v(xdut.s) m1_vov v(xdut.gu14) v(xdut.gu15) v(xdut.gu16)
.endc
.end
