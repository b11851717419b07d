* ------------------------------------------------------------------------------
* vglna.spice    Top level: core, coils, gate drivers and test buffer
* ------------------------------------------------------------------------------

.subckt vglna RFIN RFOUT B4 B3 B2 B1 B0 IREF VDD VSS kps=0.3 qlg=10 qld=10 qlp=10 qls=10
XCORE    RFG  S  OUTP  OUTS  GM2  GB4  GB3  GB2  GB1  GB0  IREF  VSS  vglna_core
XCOILS   RFIN  RFG  S  OUTP  OUTS  VDD  VSS                           vglna_coils
+ kps={kps} qlg={qlg} qld={qld} qlp={qlp} qls={qls}
XGATES   B4  B3  B2  B1  B0  GM2  GB4  GB3  GB2  GB1  GB0  VDD  VSS  vglna_gates
XBUFFER  OUTP  IREF  RFOUT  VDD  VSS                                  vglna_buffer

* ---- estimated wire loads between the drawn blocks ----
* No top level is drawn yet. The drivers' outputs run about 50 um of met2 to
* the core's gate lines, and OUTP runs a few um to the buffer beside the core.
CWGM2   GM2   VSS  10f
CWGB4   GB4   VSS  10f
CWGB3   GB3   VSS  10f
CWGB2   GB2   VSS  10f
CWGB1   GB1   VSS  10f
CWGB0   GB0   VSS  10f
CWOUTP  OUTP  VSS  5f
.ends vglna
