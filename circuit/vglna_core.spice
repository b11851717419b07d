* ------------------------------------------------------------------------------
* vglna_core.spice    Drawn core: input stage, steering, tank cap, bias
* ------------------------------------------------------------------------------

.subckt vglna_core RFG S OUTP OUTS GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ IREF VSS
XINPUT  RFG  G  S  X  VSS                   vglna_input
XSTEER  X  OUTP  OUTS  GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ VSS                                       vglna_steer
XLOAD   OUTP  OUTS  VSS                     vglna_load
XBIAS   IREF  G  VSS                        vglna_bias
.ends vglna_core
