* ------------------------------------------------------------------------------
* vglna_core.spice    Drawn core: input stage, steering, tank cap, bias
* ------------------------------------------------------------------------------

.subckt vglna_core RFG S OUTP OUTS B3 B2 B1 B0 IREF VBUF VDD VSS
XINPUT  RFG  G  S  X  VSS                       vglna_input
XSTEER  X  OUTP  OUTS  B3  B2  B1  B0  VDD  VSS   vglna_steer
XLOAD   OUTP  VSS                               vglna_load
XBIAS   IREF  G  VBUF  VDD  VSS                 vglna_bias
.ends vglna_core
