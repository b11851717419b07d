* ------------------------------------------------------------------------------
* vglna_gates.spice    Unit line drivers and gain pin pull-downs
* ------------------------------------------------------------------------------

.subckt vglna_gates B4 B3 B2 B1 B0
+ U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U09 U08 U07 U06 U05 U04 U03 U02 U01 U00
+ GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ VDD VSS

* ---- gain pin pull-downs ----
* open pin reads 0 (maximum gain); about 50 kohm, 36 uA from a driven pin
XPD0  B0  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1  B1  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2  B2  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3  B3  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4  B4  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- M2's driver ----
* input tied high, so its line sits at VDD and never switches
XDN1M2  NM2  VDD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDP1M2  NM2  VDD  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XDN2M2  GM2  NM2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XDP2M2  GM2  NM2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- unit drivers ----
* One driver a unit, all alike, each sized for one finger's gate, its 0.30 pF
* MIM and its trim switch (the second generation's bit-0 driver).
* first stage: NMOS 0.42/1.6 and PMOS 0.42/2.5, slow NB so the output
* pull-up turns on gently; output: PMOS 1.08/0.15 up, NMOS 0.612/5.6 down,
* and a PMOS 0.42/1.2 leave pull-down from a minimum inverter on NB

XDN1U00  NU00  U00   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U00  NU00  U00   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U00  NC00  NU00  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U00  NC00  NU00  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U00  VSS   NC00  GU00 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U00  GU00  NU00  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U00  GU00  NU00  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U01  NU01  U01   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U01  NU01  U01   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U01  NC01  NU01  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U01  NC01  NU01  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U01  VSS   NC01  GU01 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U01  GU01  NU01  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U01  GU01  NU01  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U02  NU02  U02   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U02  NU02  U02   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U02  NC02  NU02  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U02  NC02  NU02  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U02  VSS   NC02  GU02 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U02  GU02  NU02  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U02  GU02  NU02  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U03  NU03  U03   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U03  NU03  U03   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U03  NC03  NU03  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U03  NC03  NU03  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U03  VSS   NC03  GU03 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U03  GU03  NU03  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U03  GU03  NU03  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U04  NU04  U04   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U04  NU04  U04   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U04  NC04  NU04  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U04  NC04  NU04  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U04  VSS   NC04  GU04 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U04  GU04  NU04  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U04  GU04  NU04  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U05  NU05  U05   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U05  NU05  U05   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U05  NC05  NU05  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U05  NC05  NU05  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U05  VSS   NC05  GU05 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U05  GU05  NU05  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U05  GU05  NU05  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U06  NU06  U06   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U06  NU06  U06   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U06  NC06  NU06  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U06  NC06  NU06  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U06  VSS   NC06  GU06 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U06  GU06  NU06  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U06  GU06  NU06  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U07  NU07  U07   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U07  NU07  U07   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U07  NC07  NU07  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U07  NC07  NU07  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U07  VSS   NC07  GU07 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U07  GU07  NU07  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U07  GU07  NU07  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U08  NU08  U08   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U08  NU08  U08   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U08  NC08  NU08  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U08  NC08  NU08  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U08  VSS   NC08  GU08 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U08  GU08  NU08  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U08  GU08  NU08  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U09  NU09  U09   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U09  NU09  U09   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U09  NC09  NU09  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U09  NC09  NU09  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U09  VSS   NC09  GU09 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U09  GU09  NU09  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U09  GU09  NU09  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U10  NU10  U10   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U10  NU10  U10   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U10  NC10  NU10  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U10  NC10  NU10  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U10  VSS   NC10  GU10 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U10  GU10  NU10  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U10  GU10  NU10  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U11  NU11  U11   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U11  NU11  U11   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U11  NC11  NU11  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U11  NC11  NU11  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U11  VSS   NC11  GU11 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U11  GU11  NU11  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U11  GU11  NU11  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U12  NU12  U12   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U12  NU12  U12   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U12  NC12  NU12  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U12  NC12  NU12  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U12  VSS   NC12  GU12 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U12  GU12  NU12  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U12  GU12  NU12  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U13  NU13  U13   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U13  NU13  U13   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U13  NC13  NU13  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U13  NC13  NU13  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U13  VSS   NC13  GU13 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U13  GU13  NU13  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U13  GU13  NU13  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U14  NU14  U14   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U14  NU14  U14   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U14  NC14  NU14  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U14  NC14  NU14  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U14  VSS   NC14  GU14 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U14  GU14  NU14  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U14  GU14  NU14  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U15  NU15  U15   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U15  NU15  U15   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U15  NC15  NU15  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U15  NC15  NU15  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U15  VSS   NC15  GU15 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U15  GU15  NU15  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U15  GU15  NU15  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U16  NU16  U16   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U16  NU16  U16   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U16  NC16  NU16  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U16  NC16  NU16  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U16  VSS   NC16  GU16 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U16  GU16  NU16  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U16  GU16  NU16  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U17  NU17  U17   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U17  NU17  U17   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U17  NC17  NU17  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U17  NC17  NU17  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U17  VSS   NC17  GU17 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U17  GU17  NU17  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U17  GU17  NU17  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U18  NU18  U18   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U18  NU18  U18   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U18  NC18  NU18  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U18  NC18  NU18  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U18  VSS   NC18  GU18 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U18  GU18  NU18  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U18  GU18  NU18  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U19  NU19  U19   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U19  NU19  U19   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U19  NC19  NU19  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U19  NC19  NU19  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U19  VSS   NC19  GU19 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U19  GU19  NU19  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U19  GU19  NU19  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U20  NU20  U20   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U20  NU20  U20   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U20  NC20  NU20  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U20  NC20  NU20  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U20  VSS   NC20  GU20 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U20  GU20  NU20  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U20  GU20  NU20  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U21  NU21  U21   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U21  NU21  U21   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U21  NC21  NU21  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U21  NC21  NU21  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U21  VSS   NC21  GU21 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U21  GU21  NU21  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U21  GU21  NU21  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U22  NU22  U22   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U22  NU22  U22   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U22  NC22  NU22  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U22  NC22  NU22  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U22  VSS   NC22  GU22 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U22  GU22  NU22  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U22  GU22  NU22  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U23  NU23  U23   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U23  NU23  U23   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U23  NC23  NU23  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U23  NC23  NU23  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U23  VSS   NC23  GU23 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U23  GU23  NU23  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U23  GU23  NU23  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U24  NU24  U24   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U24  NU24  U24   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U24  NC24  NU24  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U24  NC24  NU24  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U24  VSS   NC24  GU24 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U24  GU24  NU24  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U24  GU24  NU24  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U25  NU25  U25   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U25  NU25  U25   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U25  NC25  NU25  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U25  NC25  NU25  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U25  VSS   NC25  GU25 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U25  GU25  NU25  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U25  GU25  NU25  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U26  NU26  U26   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U26  NU26  U26   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U26  NC26  NU26  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U26  NC26  NU26  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U26  VSS   NC26  GU26 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U26  GU26  NU26  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U26  GU26  NU26  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U27  NU27  U27   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U27  NU27  U27   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U27  NC27  NU27  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U27  NC27  NU27  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U27  VSS   NC27  GU27 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U27  GU27  NU27  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U27  GU27  NU27  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U28  NU28  U28   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U28  NU28  U28   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U28  NC28  NU28  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U28  NC28  NU28  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U28  VSS   NC28  GU28 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U28  GU28  NU28  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U28  GU28  NU28  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U29  NU29  U29   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U29  NU29  U29   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U29  NC29  NU29  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U29  NC29  NU29  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U29  VSS   NC29  GU29 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U29  GU29  NU29  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U29  GU29  NU29  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

XDN1U30  NU30  U30   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP1U30  NU30  U30   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN3U30  NC30  NU30  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3U30  NC30  NU30  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4U30  VSS   NC30  GU30 VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42
XDN2U30  GU30  NU30  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80
XDP2U30  GU30  NU30  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

.ends vglna_gates
