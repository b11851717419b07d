* ------------------------------------------------------------------------------
* vglna_buffer.spice    Source-follower 50 ohm test buffer and its bias
* ------------------------------------------------------------------------------

.subckt vglna_buffer OUTP IREF RFOUT VDD VSS

* follower
XMSF  VDD  OUTP  SRC  VSS  sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26
+ ad=18.85 as=18.85 pd=137.54 ps=137.54
* 26 x 5 um: 99 fF into the tank at 3.5 mA, as 24 x 5 um gave at 1.3 mA.
* A wider follower lowers IIP3 at OUTP (32 x 5 um cost 3 dB), a narrower one
* raises the noise-figure rise and lifts the tank.

* current sink
XMSK  SRC  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40
+ ad=23.2 as=23.2 pd=171.6 ps=171.6
* 40 x MB3: 3.5 mA, 3.8 mA in the buffer at 1.8 V. The follower's current
* swing into 50 ohm sets the IM3 that its gate feeds back into OUTP.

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
* 1:40 to the sink

XCB2  VBUF  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF: the sink gate is quiet at RF

* estimated wire loads
CWSRC    SRC    VSS  20f
CWRFOUT  RFOUT  VSS  30f
CWVBUF   VBUF   VSS  10f

.ends vglna_buffer
