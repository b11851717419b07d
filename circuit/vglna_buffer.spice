* ------------------------------------------------------------------------------
* vglna_buffer.spice    Source-follower 50 ohm test buffer and its bias
* ------------------------------------------------------------------------------

.subckt vglna_buffer OUTP IREF RFOUT VDD VSS

* Junction areas and perimeters are those of the drawn rows: each finger owns
* half of a 0.28 um strip between gates, and a row's end strip is 0.265 um.

* follower
XMSF  VDD  OUTP  SRC  VSS  sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26
+ ad=19.45 as=18.2 pd=147.78 ps=137.28
* 26 x 5 um: 99 fF into the tank at 3.5 mA, as 24 x 5 um gave at 1.3 mA.
* A wider follower lowers IIP3 at OUTP (32 x 5 um cost 3 dB), a narrower one
* raises the noise-figure rise and lifts the tank.

* current sink
XMSK  SRC  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40
+ ad=22.4 as=22.4 pd=171.2 ps=171.2
* 40 x MB3: 3.5 mA, 3.8 mA in the buffer at 1.8 V. The follower's current
* swing into 50 ohm sets the IM3 that its gate feeds back into OUTP.

* DC block
XCOUT  SRC  RFOUT  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 9.8 pF: 6.7 ohm at 2.44 GHz against the 50 ohm port

* ---- sink bias ----
* IREF is the core's diode reference (MB1), copied here outside the core
XMB2  NP    IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1
+ ad=0.795 as=0.795 pd=6.53 ps=6.53
* copy of MB1, same size: 100 uA into the PMOS mirror
XMP1  NP    NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.12 as=1.12 pd=8.56 ps=8.56
XMP2  VBUF  NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.12 as=1.12 pd=8.56 ps=8.56
* 1:1 PMOS mirror, 0.5 um for output resistance
XMB3  VBUF  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 as=0.56 pd=4.28 ps=4.28
* 1:40 to the sink

XCB2  VBUF  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF: the sink gate is quiet at RF

.ends vglna_buffer
