* ------------------------------------------------------------------------------
* vglna_buffer.spice    Source-follower 50 ohm test buffer and its bias
* ------------------------------------------------------------------------------

.subckt vglna_buffer OUTP IREF RFOUT VDD VSS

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

* ---- sink bias ----
* IREF is the core's diode reference (MB1), copied here outside the core
XMB2  NP    IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1
+ ad=0.435 as=0.435 pd=3.29 ps=3.29
* copy of MB1, same size: 100 uA into the PMOS mirror
XMP1  NP    NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  VBUF  NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 PMOS mirror, 0.5 um for output resistance
XMB3  VBUF  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
* 1:15 to the sink, 100 uA sets 1.5 mA

XCB2  VBUF  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF: the sink gate is quiet at RF

* estimated wire loads
CWSRC    SRC    VSS  20f
CWRFOUT  RFOUT  VSS  30f
CWVBUF   VBUF   VSS  10f

.ends vglna_buffer
