* ------------------------------------------------------------------------------
* vglna.spice    Top level: core, lumped coils and test buffer
* ------------------------------------------------------------------------------

.subckt vglna RFIN RFOUT B3 B2 B1 B0 IREF VDD VSS
XCORE    RFG  S  OUTP  OUTS  B3  B2  B1  B0  IREF  VBUF  VDD  VSS  vglna_core
XCOILS   RFIN  RFG  S  OUTP  OUTS  VDD  VSS                       vglna_coils
XBUFFER  OUTP  VBUF  RFOUT  VDD  VSS                             vglna_buffer
.ends vglna
