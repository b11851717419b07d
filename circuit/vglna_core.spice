* ------------------------------------------------------------------------------
* vglna_core.spice    Drawn core: input stage, steering, tank cap, bias
* ------------------------------------------------------------------------------

.subckt vglna_core RFG S OUTP OUTS GM2 GB4 GB3 GB2 GB1 GB0 IREF VSS
XINPUT  RFG  G  S  X  VSS                                 vglna_input
XSTEER  X  OUTP  OUTS  GM2  GB4  GB3  GB2  GB1  GB0  VSS  vglna_steer
XLOAD   OUTP  OUTS  VSS                                   vglna_load
XBIAS   IREF  G  VSS                                      vglna_bias
.ends vglna_core
