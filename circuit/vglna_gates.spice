* ------------------------------------------------------------------------------
* vglna_gates.spice    Gain-bit drivers and pin pull-downs
* ------------------------------------------------------------------------------

.subckt vglna_gates B4 B3 B2 B1 B0 GM2 GB4 GB3 GB2 GB1 GB0 VDD VSS

* ---- gain pin pull-downs ----
* open pin reads 0 (maximum gain); about 50 kohm, 36 uA from a driven pin
XPD0  B0  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1  B1  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2  B2  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3  B3  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4  B4  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- gate drivers ----
* two inverters a bit; M2's own pair has its input tied high
XDN1M2  NM2  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1M2  NM2  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2M2  GM2  NM2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2M2  GM2  NM2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1B0  NB0  B0  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1B0  NB0  B0  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2B0  GB0  NB0  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2B0  GB0  NB0  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1B1  NB1  B1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1B1  NB1  B1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2B1  GB1  NB1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2B1  GB1  NB1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1B2  NB2  B2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1B2  NB2  B2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2B2  GB2  NB2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2B2  GB2  NB2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1B3  NB3  B3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1B3  NB3  B3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2B3  GB3  NB3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2B3  GB3  NB3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1B4  NB4  B4  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1B4  NB4  B4  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2B4  GB4  NB4  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2B4  GB4  NB4  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverters: the gates are static, the core's MIMs hold them at RF

* ---- estimated wire loads ----
* driver outputs run to the core's gate lines
CWGM2  GM2  VSS  10f
CWGB0  GB0  VSS  10f
CWGB1  GB1  VSS  10f
CWGB2  GB2  VSS  10f
CWGB3  GB3  VSS  10f
CWGB4  GB4  VSS  10f

.ends vglna_gates
