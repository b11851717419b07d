* ------------------------------------------------------------------------------
* vglna_gates.spice    Unit line drivers and gain pin pull-downs
* ------------------------------------------------------------------------------

.subckt vglna_gates B4 B3 B2 B1 B0
+ U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U09 U08 U07 U06 U05 U04 U03 U02 U01 U00
+ GM2
+ GU30 GU29 GU28 GU27 GU26 GU25 GU24 GU23 GU22 GU21 GU20 GU19 GU18 GU17 GU16 GU15 GU14 GU13 GU12 GU11 GU10 GU09 GU08 GU07 GU06 GU05 GU04 GU03 GU02 GU01 GU00
+ VDD VSS

* ---- gain pin pull-downs ----
* An open pin reads 0 (maximum gain). A driven pin sinks 7.0 uA at tt.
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
* One inverter pair a unit, all alike, each driving one finger's gate, its
* 0.30 pF MIM and its trim switch (about 0.34 pF). A unit takes its share
* against M2 only within about 0.2 V of VDD, and its trim is released and
* re-attached where the line passes VDD - Vt of the switch, 0.7 to 1 V
* below VDD.
*
*   DN1  0.42/4     slow fall of NU: the 1 ns code 31 that a 1 ns early B4
*                   gives on 15 to 16 lifts GU16 to GU30 by 12 mV at ff_cold
*   DP1  0.42/2.5   slow rise of NU: a 1 ns code 0 (B4 late) leaves GU00 to
*                   GU14 at VDD
*   DN2  0.612/5.6  a falling line passes the re-attach point at 0.02 V/ns
*                   (ss_hot) to 0.09 V/ns (ff_cold)
*   DP2  0.5/0.15   a rising line reaches VDD - 0.1 V in 14 ns at tt, 10 to
*                   22 ns over the corners
*
* A falling line must cross the re-attach point slowly, because the trim node,
* left floating above it, otherwise dumps its charge through the trim into
* OUTP and rings the tank. A rising line drags the trim node and the unit's
* gate overlap with it, so 16 lines rising together (8 to 24) kick the tank:
* 0.49 dB at ff_cold with this pull-up, 0.75 dB at 1.08 um.
* The carry drivers' leave pull-down is left out. Without it 31 to 0 settles
* 5 ns later at ss_hot (76 against 71 ns) and rings less at ff_cold (0.19
* against 0.43 dB).

XDN1U00  NU00  U00   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U00  NU00  U00   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U00  GU00  NU00  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U00  GU00  NU00  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U01  NU01  U01   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U01  NU01  U01   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U01  GU01  NU01  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U01  GU01  NU01  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U02  NU02  U02   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U02  NU02  U02   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U02  GU02  NU02  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U02  GU02  NU02  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U03  NU03  U03   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U03  NU03  U03   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U03  GU03  NU03  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U03  GU03  NU03  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U04  NU04  U04   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U04  NU04  U04   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U04  GU04  NU04  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U04  GU04  NU04  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U05  NU05  U05   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U05  NU05  U05   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U05  GU05  NU05  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U05  GU05  NU05  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U06  NU06  U06   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U06  NU06  U06   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U06  GU06  NU06  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U06  GU06  NU06  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U07  NU07  U07   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U07  NU07  U07   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U07  GU07  NU07  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U07  GU07  NU07  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U08  NU08  U08   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U08  NU08  U08   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U08  GU08  NU08  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U08  GU08  NU08  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U09  NU09  U09   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U09  NU09  U09   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U09  GU09  NU09  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U09  GU09  NU09  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U10  NU10  U10   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U10  NU10  U10   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U10  GU10  NU10  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U10  GU10  NU10  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U11  NU11  U11   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U11  NU11  U11   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U11  GU11  NU11  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U11  GU11  NU11  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U12  NU12  U12   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U12  NU12  U12   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U12  GU12  NU12  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U12  GU12  NU12  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U13  NU13  U13   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U13  NU13  U13   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U13  GU13  NU13  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U13  GU13  NU13  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U14  NU14  U14   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U14  NU14  U14   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U14  GU14  NU14  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U14  GU14  NU14  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U15  NU15  U15   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U15  NU15  U15   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U15  GU15  NU15  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U15  GU15  NU15  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U16  NU16  U16   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U16  NU16  U16   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U16  GU16  NU16  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U16  GU16  NU16  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U17  NU17  U17   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U17  NU17  U17   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U17  GU17  NU17  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U17  GU17  NU17  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U18  NU18  U18   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U18  NU18  U18   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U18  GU18  NU18  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U18  GU18  NU18  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U19  NU19  U19   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U19  NU19  U19   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U19  GU19  NU19  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U19  GU19  NU19  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U20  NU20  U20   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U20  NU20  U20   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U20  GU20  NU20  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U20  GU20  NU20  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U21  NU21  U21   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U21  NU21  U21   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U21  GU21  NU21  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U21  GU21  NU21  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U22  NU22  U22   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U22  NU22  U22   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U22  GU22  NU22  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U22  GU22  NU22  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U23  NU23  U23   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U23  NU23  U23   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U23  GU23  NU23  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U23  GU23  NU23  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U24  NU24  U24   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U24  NU24  U24   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U24  GU24  NU24  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U24  GU24  NU24  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U25  NU25  U25   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U25  NU25  U25   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U25  GU25  NU25  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U25  GU25  NU25  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U26  NU26  U26   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U26  NU26  U26   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U26  GU26  NU26  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U26  GU26  NU26  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U27  NU27  U27   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U27  NU27  U27   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U27  GU27  NU27  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U27  GU27  NU27  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U28  NU28  U28   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U28  NU28  U28   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U28  GU28  NU28  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U28  GU28  NU28  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U29  NU29  U29   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U29  NU29  U29   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U29  GU29  NU29  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U29  GU29  NU29  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

XDN1U30  NU30  U30   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42
XDP1U30  NU30  U30   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
XDN2U30  GU30  NU30  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80  ps=1.80
XDP2U30  GU30  NU30  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends vglna_gates
