* ------------------------------------------------------------------------------
* vglna.spice    Top level: core, coils, gate drivers and test buffer
* ------------------------------------------------------------------------------

.subckt vglna RFIN RFOUT B4 B3 B2 B1 B0 IREF VDD VSS kps=0.3 qlg=10 qld=10 qlp=10 qls=10
XCORE    RFG  S  OUTP  OUTS  GM2  GB4  GB3  GB2  GB1  GB0  IREF  VSS  vglna_core
XCOILS   RFIN  RFG  S  OUTP  OUTS  VDD  VSS                           vglna_coils
+ kps={kps} qlg={qlg} qld={qld} qlp={qlp} qls={qls}
XGATES   B4  B3  B2  B1  B0  GM2  GB4  GB3  GB2  GB1  GB0  VDD  VSS  vglna_gates
XBUFFER  OUTP  IREF  RFOUT  VDD  VSS                                  vglna_buffer
.ends vglna
