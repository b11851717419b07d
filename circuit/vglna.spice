* ------------------------------------------------------------------------------
* vglna.spice    Top level: decoder, drivers, core, coils and test buffer
* ------------------------------------------------------------------------------

.subckt vglna RFIN RFOUT B4 B3 B2 B1 B0 IREF VDD VSS kps=0.3 qlg=10 qld=10 qlp=10 qls=10
* zero-volt ammeter: the decoder and the drivers take their supply through it,
* so a bench reads their current as i(v.xdut.vlogic)
VLOGIC   VDD  VDDL  0
XDECODER B4 B3 B2 B1 B0
+ U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U09 U08 U07 U06 U05 U04 U03 U02 U01 U00
+ VDDL VSS                                                           vglna_decoder
XGATES   B4 B3 B2 B1 B0
+ U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U09 U08 U07 U06 U05 U04 U03 U02 U01 U00
+ GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ VDDL VSS                                                           vglna_gates
XCORE    RFG  S  OUTP  OUTS  GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ IREF  VSS                                                          vglna_core
XCOILS   RFIN  RFG  S  OUTP  OUTS  VDD  VSS                          vglna_coils
+ kps={kps} qlg={qlg} qld={qld} qlp={qlp} qls={qls}
XBUFFER  OUTP  IREF  RFOUT  VDD  VSS                                 vglna_buffer

* ---- estimated wire loads between the drawn blocks ----
* No top level is drawn yet. The drivers' outputs run about 50 um of met2 to
* the core's gate lines, and OUTP runs a few um to the buffer beside the core.
CWGM2   GM2   VSS  10f
CWGU30  GU30  VSS  10f
CWGU29  GU29  VSS  10f
CWGU28  GU28  VSS  10f
CWGU27  GU27  VSS  10f
CWGU26  GU26  VSS  10f
CWGU25  GU25  VSS  10f
CWGU24  GU24  VSS  10f
CWGU23  GU23  VSS  10f
CWGU22  GU22  VSS  10f
CWGU21  GU21  VSS  10f
CWGU20  GU20  VSS  10f
CWGU19  GU19  VSS  10f
CWGU18  GU18  VSS  10f
CWGU17  GU17  VSS  10f
CWGU16  GU16  VSS  10f
CWGU15  GU15  VSS  10f
CWGU14  GU14  VSS  10f
CWGU13  GU13  VSS  10f
CWGU12  GU12  VSS  10f
CWGU11  GU11  VSS  10f
CWGU10  GU10  VSS  10f
CWGU09  GU09  VSS  10f
CWGU08  GU08  VSS  10f
CWGU07  GU07  VSS  10f
CWGU06  GU06  VSS  10f
CWGU05  GU05  VSS  10f
CWGU04  GU04  VSS  10f
CWGU03  GU03  VSS  10f
CWGU02  GU02  VSS  10f
CWGU01  GU01  VSS  10f
CWGU00  GU00  VSS  10f
CWOUTP  OUTP  VSS  5f
.ends vglna
