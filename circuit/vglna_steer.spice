* ------------------------------------------------------------------------------
* vglna_steer.spice    Main cascode, steering array and gate decoupling
* ------------------------------------------------------------------------------
* Every finger of M2 and of the steering cells is the same 24 um low-threshold
* device, so the split of the current at X follows the finger count. L = 0.2 um
* doubles the fingers' gm ro against 0.15 um: at code 0 the tank shows through
* M2 at X as Z_L/(gm2 ro2), and M1's Cgd turns that swing into an inductive
* input (S11 at code 0, ff devices with the MIMs high). Each finger's gate has
* its own decoupling MIM of the same size, so the fraction by which a gate
* follows its source is the same everywhere and cancels in alpha.
* as = ad = 0.145 W and ps = pd = W + 0.29 a finger, from shared 0.29 um strips.

.subckt vglna_steer X OUTP OUTS GM2 GB3 GB2 GB1 GB0 VSS

* ---- main cascode ----
XM2  OUTP  GM2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2 fingers: alpha = 15 at code 15, so M2 carries 0.25 mA there and its noise,
* the largest part of F - 1 at code 15, falls; 24 um fingers keep X low-impedance
* enough at code 0 that M1's Cgd feedback stays small, and the low threshold
* keeps X clear of M1's saturation at ss_cold

* ---- steering cells ----
* bit k has 2^k cells of 2 fingers, each cell its own instance
XC0_0  OUTS  GB0  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC1_0  OUTS  GB1  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC1_1  OUTS  GB1  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC2_0  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC2_1  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC2_2  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC2_3  OUTS  GB2  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_0  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_1  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_2  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_3  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_4  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_5  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_6  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC3_7  OUTS  GB3  X  VSS  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- dummies ----
* one at each end of the row, off, sharing the end drain strip (OUTS)
XDUM0  OUTS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53
XDUM1  OUTS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.2 nf=1 ad=3.48 as=6.36 pd=24.29 ps=24.53

* ---- gate decoupling ----
* 0.30 pF a finger: over ten times a finger's Cgs (about 25 fF); M2 has two
XDM2_0  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDM2_1  GM2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD0_0_0  GB0  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD0_0_1  GB0  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1_0_0  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1_0_1  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1_1_0  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1_1_1  GB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_0_0  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_0_1  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_1_0  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_1_1  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_2_0  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_2_1  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_3_0  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD2_3_1  GB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_0_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_0_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_1_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_1_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_2_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_2_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_3_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_3_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_4_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_4_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_5_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_5_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_6_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_6_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_7_0  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD3_7_1  GB3  VSS  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends vglna_steer
