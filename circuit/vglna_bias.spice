* ------------------------------------------------------------------------------
* vglna_bias.spice    Current-mirror bias for the input device and buffer
* ------------------------------------------------------------------------------

.subckt vglna_bias IREF G VBUF VDD VSS

* input device reference
XMB1  IREF  IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
* one finger of M1's 4 um: 1:40, 100 uA sets 4 mA

XCB1  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF: shorts the mirror's noise before the gate feed

XRG   IREF  G  VSS  sky130_fd_pr__res_high_po w=0.69 l=20
* 10 kohm: 0.05 of F - 1 at code 0, and the gate feed settles within 300 ns

* buffer sink reference
XMB2  NP    IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
* copy of MB1: 100 uA into the PMOS mirror
XMP1  NP    NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  VBUF  NP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 PMOS mirror, 0.5 um for output resistance
XMB3  VBUF  VBUF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.29 ps=4.29
* 1:15 to the buffer sink, 100 uA sets 1.5 mA

XCB2  VBUF  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF: the sink gate is quiet at RF

* estimated wire loads
CWIREF  IREF  VSS  10f
CWVBUF  VBUF  VSS  10f

.ends vglna_bias
