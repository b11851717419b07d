vglna dynamic: gain code stepped under a -50 dBm tone, envelope and gate lines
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
* The pins switch together at tstart + k twindow, k = 0 to 7, through codes
* 0 31 0 15 16 15 7 8 7. The steps 0 to 15 and 15 to 7 only set up the next
* pair. measure/dynamic.py holds the same schedule.
.param tstart  = 20n     $ the tone settles from the operating point in about 8 ns
.param twindow = 150n    $ holds the 106 ns settling of minimum-size drivers at ss_cold
.param tedge   = 100p
.param t0 = {tstart}
.param t1 = {tstart + 1*twindow}
.param t2 = {tstart + 2*twindow}
.param t3 = {tstart + 3*twindow}
.param t4 = {tstart + 4*twindow}
.param t5 = {tstart + 5*twindow}
.param t6 = {tstart + 6*twindow}
.param t7 = {tstart + 7*twindow}

* ---- gain pins through 1 kohm ----
VB4  d4  0  pwl(0 0  {t0} 0  {t0+tedge} {vdd}  {t1} {vdd}  {t1+tedge} 0
+                    {t3} 0  {t3+tedge} {vdd}  {t4} {vdd}  {t4+tedge} 0)
VB3  d3  0  pwl(0 0  {t0} 0  {t0+tedge} {vdd}  {t1} {vdd}  {t1+tedge} 0
+                    {t2} 0  {t2+tedge} {vdd}  {t3} {vdd}  {t3+tedge} 0
+                    {t4} 0  {t4+tedge} {vdd}  {t5} {vdd}  {t5+tedge} 0
+                    {t6} 0  {t6+tedge} {vdd}  {t7} {vdd}  {t7+tedge} 0)
VB2  d2  0  pwl(0 0  {t0} 0  {t0+tedge} {vdd}  {t1} {vdd}  {t1+tedge} 0
+                    {t2} 0  {t2+tedge} {vdd}  {t3} {vdd}  {t3+tedge} 0
+                    {t4} 0  {t4+tedge} {vdd}  {t6} {vdd}  {t6+tedge} 0
+                    {t7} 0  {t7+tedge} {vdd})
VB1  d1  0  pwl(0 0  {t0} 0  {t0+tedge} {vdd}  {t1} {vdd}  {t1+tedge} 0
+                    {t2} 0  {t2+tedge} {vdd}  {t3} {vdd}  {t3+tedge} 0
+                    {t4} 0  {t4+tedge} {vdd}  {t6} {vdd}  {t6+tedge} 0
+                    {t7} 0  {t7+tedge} {vdd})
VB0  d0  0  pwl(0 0  {t0} 0  {t0+tedge} {vdd}  {t1} {vdd}  {t1+tedge} 0
+                    {t2} 0  {t2+tedge} {vdd}  {t3} {vdd}  {t3+tedge} 0
+                    {t4} 0  {t4+tedge} {vdd}  {t6} {vdd}  {t6+tedge} 0
+                    {t7} 0  {t7+tedge} {vdd})
RB4  d4  b4  1k
RB3  d3  b3  1k
RB2  d2  b2  1k
RB1  d1  b1  1k
RB0  d0  b0  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.gb4) v(xdut.gb3) v(xdut.gb2) v(xdut.gb1) v(xdut.gb0) v(xdut.gm2)

* tstart + 8 twindow; the 10 ps ceiling gives 41 points a period of the tone
tran 10p 1220n 0 10p
wrdata dynamic.dat v(rfout) v(xdut.gb4) v(xdut.gb3) v(xdut.gb2) v(xdut.gb1) v(xdut.gb0) v(xdut.gm2)
.endc
.end
