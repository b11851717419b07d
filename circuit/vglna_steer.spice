* ------------------------------------------------------------------------------
* vglna_steer.spice    Main cascode, steering units and gate decoupling
* ------------------------------------------------------------------------------
* Every finger of M2 and of the steering units is the same 24 um low-threshold
* device, so the split of the current at X follows the finger count. L = 0.2 um
* doubles the fingers' gm ro against 0.15 um: at code 0 the tank shows through
* M2 at X as Z_L/(gm2 ro2), and M1's Cgd turns that swing into an inductive
* input (S11 at code 0, ff devices with the MIMs high). Each finger's gate has
* its own decoupling MIM of the same size, so the fraction by which a gate
* follows its source is the same everywhere and cancels in alpha.
* as = ad = 0.145 W and ps = pd = W + 0.29 a finger, from shared 0.29 um strips.

.subckt vglna_steer X OUTP OUTS GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ VSS

* ---- main cascode ----
XM2  OUTP  GM2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2 fingers: alpha = code/2, 15.5 at code 31, so M2 carries 0.24 mA there and
* its noise, the largest part of F - 1 at the last code, falls; 24 um fingers
* keep X low-impedance enough at code 0 that M1's Cgd feedback stays small,
* and the low threshold keeps X clear of M1's saturation at ss_cold

* ---- steering units ----
* one finger a unit, each on its own line: unit i conducts when the code
* exceeds i
XU00  OUTS  GU00  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU01  OUTS  GU01  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU02  OUTS  GU02  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU03  OUTS  GU03  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU04  OUTS  GU04  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU05  OUTS  GU05  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU06  OUTS  GU06  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU07  OUTS  GU07  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU08  OUTS  GU08  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU09  OUTS  GU09  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU10  OUTS  GU10  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU11  OUTS  GU11  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU12  OUTS  GU12  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU13  OUTS  GU13  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU14  OUTS  GU14  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU15  OUTS  GU15  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU16  OUTS  GU16  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU17  OUTS  GU17  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU18  OUTS  GU18  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU19  OUTS  GU19  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU20  OUTS  GU20  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU21  OUTS  GU21  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU22  OUTS  GU22  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU23  OUTS  GU23  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU24  OUTS  GU24  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU25  OUTS  GU25  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU26  OUTS  GU26  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU27  OUTS  GU27  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU28  OUTS  GU28  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU29  OUTS  GU29  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU30  OUTS  GU30  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29

* ---- dummies ----
* one at each end of the row, off; 33 fingers leave OUTS at one end and X at
* the other, and each dummy owns its outer strip
XDUM0  OUTS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53
XDUM1  X     VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53

* ---- gate decoupling ----
* 0.30 pF a finger: over ten times a finger's Cgs (about 25 fF); M2 has two
XDM2_0  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDM2_1  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU00  GU00  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU01  GU01  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU02  GU02  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU03  GU03  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU04  GU04  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU05  GU05  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU06  GU06  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU07  GU07  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU08  GU08  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU09  GU09  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU10  GU10  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU11  GU11  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU12  GU12  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU13  GU13  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU14  GU14  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU15  GU15  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU16  GU16  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU17  GU17  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU18  GU18  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU19  GU19  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU20  GU20  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU21  GU21  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU22  GU22  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU23  GU23  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU24  GU24  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU25  GU25  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU26  GU26  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU27  GU27  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU28  GU28  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU29  GU29  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU30  GU30  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- tank trim, one per unit ----
* Each trim capacitor sits on the tank while its unit is off and is released
* when the unit's line rises: the switch's gate is held at GM2 and its source
* is the unit's own line, so no inverted line is needed. The tank then rises
* with the code and returns the lead that the phase network (vglna_load)
* takes from the top codes. Every unit has its own switched node.
* A trim is released once its line is above VDD - Vt of the switch, before
* its unit conducts near VDD, so a rising line first takes a trim's worth of
* capacitance off the tank.
* 1 x 1 um MIM, about 2.6 fF: the smallest capm; 2 um switch: its on resistance
* is small against the 25 kohm of the trim
XCT00  OUTP  NT00  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST00  NT00  GM2  GU00  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT01  OUTP  NT01  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST01  NT01  GM2  GU01  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT02  OUTP  NT02  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST02  NT02  GM2  GU02  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT03  OUTP  NT03  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST03  NT03  GM2  GU03  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT04  OUTP  NT04  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST04  NT04  GM2  GU04  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT05  OUTP  NT05  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST05  NT05  GM2  GU05  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT06  OUTP  NT06  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST06  NT06  GM2  GU06  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT07  OUTP  NT07  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST07  NT07  GM2  GU07  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT08  OUTP  NT08  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST08  NT08  GM2  GU08  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT09  OUTP  NT09  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST09  NT09  GM2  GU09  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT10  OUTP  NT10  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST10  NT10  GM2  GU10  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT11  OUTP  NT11  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST11  NT11  GM2  GU11  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT12  OUTP  NT12  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST12  NT12  GM2  GU12  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT13  OUTP  NT13  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST13  NT13  GM2  GU13  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT14  OUTP  NT14  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST14  NT14  GM2  GU14  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT15  OUTP  NT15  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST15  NT15  GM2  GU15  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT16  OUTP  NT16  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST16  NT16  GM2  GU16  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT17  OUTP  NT17  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST17  NT17  GM2  GU17  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT18  OUTP  NT18  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST18  NT18  GM2  GU18  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT19  OUTP  NT19  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST19  NT19  GM2  GU19  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT20  OUTP  NT20  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST20  NT20  GM2  GU20  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT21  OUTP  NT21  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST21  NT21  GM2  GU21  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT22  OUTP  NT22  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST22  NT22  GM2  GU22  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT23  OUTP  NT23  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST23  NT23  GM2  GU23  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT24  OUTP  NT24  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST24  NT24  GM2  GU24  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT25  OUTP  NT25  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST25  NT25  GM2  GU25  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT26  OUTP  NT26  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST26  NT26  GM2  GU26  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT27  OUTP  NT27  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST27  NT27  GM2  GU27  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT28  OUTP  NT28  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST28  NT28  GM2  GU28  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT29  OUTP  NT29  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST29  NT29  GM2  GU29  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT30  OUTP  NT30  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST30  NT30  GM2  GU30  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends vglna_steer
