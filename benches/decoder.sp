vglna decoder: levels, idle current and delay of the decoder cells over the 32 codes
* ------------------------------------------------------------------------------
* decoder.sp    Decoder cells through all 32 codes
* ------------------------------------------------------------------------------
.include circuit/vglna_decoder.spice

.csparam vhigh = {vdd}

* ---- supply ----
VDD  vdd  0  {vdd}

* ---- gain pins through 1 kohm, counting up ----
* Each code is held 20 ns, so code n lies from 20n to 20n + 20 ns. After code
* 31 the count wraps to 0 at 640 ns, a step of every line at once.
VB0  d0  0  pulse(0 {vdd} 20n  100p 100p 19.9n  40n)
VB1  d1  0  pulse(0 {vdd} 40n  100p 100p 39.9n  80n)
VB2  d2  0  pulse(0 {vdd} 80n  100p 100p 79.9n  160n)
VB3  d3  0  pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
VB4  d4  0  pulse(0 {vdd} 320n 100p 100p 319.9n 640n)
RB0  d0  b0  1k
RB1  d1  b1  1k
RB2  d2  b2  1k
RB3  d3  b3  1k
RB4  d4  b4  1k

* ---- device under test ----
XDUT  b4 b3 b2 b1 b0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u09 u08 u07 u06 u05 u04 u03 u02 u01 u00
+ vdd 0 vglna_decoder

* ---- line loads ----
* 20 fF a line, as the flow's constraints allow for one unit driver
CL30  u30  0  20f
CL29  u29  0  20f
CL28  u28  0  20f
CL27  u27  0  20f
CL26  u26  0  20f
CL25  u25  0  20f
CL24  u24  0  20f
CL23  u23  0  20f
CL22  u22  0  20f
CL21  u21  0  20f
CL20  u20  0  20f
CL19  u19  0  20f
CL18  u18  0  20f
CL17  u17  0  20f
CL16  u16  0  20f
CL15  u15  0  20f
CL14  u14  0  20f
CL13  u13  0  20f
CL12  u12  0  20f
CL11  u11  0  20f
CL10  u10  0  20f
CL09  u09  0  20f
CL08  u08  0  20f
CL07  u07  0  20f
CL06  u06  0  20f
CL05  u05  0  20f
CL04  u04  0  20f
CL03  u03  0  20f
CL02  u02  0  20f
CL01  u01  0  20f
CL00  u00  0  20f

.control
set num_threads=1
tran 10p 680n 0 50p

* ---- levels, 2 ns before each code ends ----
let high = 0.9 * vhigh
let low = 0.1 * vhigh
let level_failures = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let sample = 20n * $code + 18n
  foreach line 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    meas tran level find v(u$line) at=$&sample
    if $code > $line
      if level < high
        let level_failures = level_failures + 1
        echo "code $code: u$line at $&level V, high expected"
      end
    else
      if level > low
        let level_failures = level_failures + 1
        echo "code $code: u$line at $&level V, low expected"
      end
    end
  end
end

* ---- idle current from VDD, late in codes 0 and 31 ----
meas tran idle_c00 avg i(VDD) from=10n to=19n
meas tran idle_c31 avg i(VDD) from=630n to=639n
let idle_c00_na = -1e9 * idle_c00
let idle_c31_na = -1e9 * idle_c31

* ---- delays from the pin to the line, at half supply ----
let half = 0.5 * vhigh
meas tran delay_u00_rise trig v(b0) val=$&half rise=1  targ v(u00) val=$&half rise=1
meas tran delay_u15_rise trig v(b4) val=$&half rise=1  targ v(u15) val=$&half rise=1
meas tran delay_u30_rise trig v(b0) val=$&half rise=16 targ v(u30) val=$&half rise=1
meas tran delay_u00_fall trig v(b0) val=$&half fall=16 targ v(u00) val=$&half fall=1
let delay_u00_rise_ps = 1e12 * delay_u00_rise
let delay_u15_rise_ps = 1e12 * delay_u15_rise
let delay_u30_rise_ps = 1e12 * delay_u30_rise
let delay_u00_fall_ps = 1e12 * delay_u00_fall

* ---- figures ----
echo "level_failures = $&level_failures"
echo "idle_c00_na = $&idle_c00_na"
echo "idle_c31_na = $&idle_c31_na"
echo "delay_u00_rise_ps = $&delay_u00_rise_ps"
echo "delay_u15_rise_ps = $&delay_u15_rise_ps"
echo "delay_u30_rise_ps = $&delay_u30_rise_ps"
echo "delay_u00_fall_ps = $&delay_u00_fall_ps"
.endc
.end
