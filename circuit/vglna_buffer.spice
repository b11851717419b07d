* ------------------------------------------------------------------------------
* vglna_buffer.spice    Source-follower 50 ohm test buffer
* ------------------------------------------------------------------------------

.subckt vglna_buffer OUTP VBUF RFOUT VDD VSS

* follower
XMSF  VDD  OUTP  SRC  VSS  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=17.4 pd=122.96 ps=122.96
* 24 x 5 um: moderate inversion at 1.5 mA for gm into 50 ohm; its Cgs sits in the tank

* current sink
XMSK  SRC  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15
+ ad=8.7 as=8.7 pd=64.35 ps=64.35
* 15 x MB3: 1.5 mA

* DC block
XCOUT  SRC  RFOUT  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 9.8 pF: 6.7 ohm at 2.44 GHz against the 50 ohm port

* estimated wire loads
CWSRC    SRC    VSS  20f
CWRFOUT  RFOUT  VSS  30f

.ends vglna_buffer
