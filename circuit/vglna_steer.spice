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

.subckt vglna_steer X OUTP OUTS GM2 GB4 GB3 GB2 GB1 GB0 VSS

* ---- main cascode ----
XM2  OUTP  GM2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2 fingers: alpha = code/2, 15.5 at code 31, so M2 carries 0.24 mA there and
* its noise, the largest part of F - 1 at the last code, falls; 24 um fingers
* keep X low-impedance enough at code 0 that M1's Cgd feedback stays small,
* and the low threshold keeps X clear of M1's saturation at ss_cold

* ---- steering units ----
* bit k has 2^k units of one finger, each unit its own instance
XU0_00  OUTS  GB0  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU1_00  OUTS  GB1  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU1_01  OUTS  GB1  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU2_00  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU2_01  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU2_02  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU2_03  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_00  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_01  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_02  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_03  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_04  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_05  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_06  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU3_07  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_00  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_01  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_02  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_03  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_04  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_05  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_06  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_07  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_08  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_09  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_10  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_11  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_12  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_13  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_14  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29
XU4_15  OUTS  GB4  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.29 ps=24.29

* ---- dummies ----
* one at each end of the row, off; 33 fingers leave OUTS at one end and X at
* the other, and each dummy owns its outer strip
XDUM0  OUTS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53
XDUM1  X     VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53

* ---- gate decoupling ----
* 0.30 pF a finger: over ten times a finger's Cgs (about 25 fF); M2 has two
XDM2_0  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDM2_1  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU0_00  GB0  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU1_00  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU1_01  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU2_00  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU2_01  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU2_02  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU2_03  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_00  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_01  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_02  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_03  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_04  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_05  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_06  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU3_07  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_00  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_01  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_02  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_03  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_04  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_05  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_06  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_07  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_08  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_09  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_10  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_11  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_12  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_13  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_14  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDU4_15  GB4  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- tank trim, one per unit ----
* Each trim capacitor sits on the tank while its unit is off and is released
* when the unit's gate line rises: the switch's gate is held at GM2 and its
* source is the unit's own gate line, so no inverted line is needed. The tank
* then rises with the code and returns the lead that the phase network
* (vglna_load) takes from the top codes. The units of one bit share their
* switched node, NT0 to NT4.
* A trim is released once its line is above VDD - Vt of the switch, well before
* its unit conducts near VDD, so on a carry every trim is briefly off the tank
* and the envelope dips (the code-step excursion row).
* 1 x 1 um MIM, about 2.6 fF: the smallest capm; 2 um switch: its on resistance
* is small against the 25 kohm of the trim
XCT0_00  OUTP  NT0  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST0_00  NT0  GM2  GB0  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT1_00  OUTP  NT1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST1_00  NT1  GM2  GB1  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT1_01  OUTP  NT1  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST1_01  NT1  GM2  GB1  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT2_00  OUTP  NT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST2_00  NT2  GM2  GB2  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT2_01  OUTP  NT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST2_01  NT2  GM2  GB2  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT2_02  OUTP  NT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST2_02  NT2  GM2  GB2  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT2_03  OUTP  NT2  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST2_03  NT2  GM2  GB2  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_00  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_00  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_01  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_01  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_02  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_02  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_03  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_03  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_04  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_04  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_05  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_05  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_06  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_06  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT3_07  OUTP  NT3  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST3_07  NT3  GM2  GB3  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_00  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_00  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_01  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_01  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_02  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_02  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_03  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_03  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_04  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_04  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_05  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_05  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_06  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_06  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_07  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_07  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_08  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_08  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_09  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_09  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_10  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_10  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_11  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_11  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_12  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_12  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_13  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_13  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_14  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_14  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCT4_15  OUTP  NT4  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XST4_15  NT4  GM2  GB4  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58


.ends vglna_steer
