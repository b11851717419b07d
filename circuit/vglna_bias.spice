* ------------------------------------------------------------------------------
* vglna_bias.spice    Current-mirror bias of the input device
* ------------------------------------------------------------------------------

.subckt vglna_bias IREF G VSS

* input device reference
XMB1  IREF  IREF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1
+ ad=0.435 as=0.435 pd=3.29 ps=3.29
* one finger of M1's, 3 um at 0.25 um: 1:40, 100 uA sets 4 mA

XCB1  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF: shorts the mirror's noise before the gate feed

XRG   IREF  G  VSS  sky130_fd_pr__res_high_po_0p69 l=20
* 10.2 kohm: 0.07 of F - 1 at code 0, and the gate feed settles within 300 ns


.ends vglna_bias
