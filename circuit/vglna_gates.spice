* ------------------------------------------------------------------------------
* vglna_gates.spice    Gain-bit drivers and pin pull-downs
* ------------------------------------------------------------------------------

.subckt vglna_gates B4 B3 B2 B1 B0 GM2 GB4 GB3 GB2 GB1 GB0 VDD VSS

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

* ---- gain-bit drivers ----
* A steering unit takes its share against M2 only within about 0.2 V of VDD,
* so a rising line gains its current at the end of its swing and a falling
* line loses it at the start. A falling line holds VDD until the rising lines
* are within about 0.1 V of it and then leaves, so a carry passes through
* codes of lower gain instead of code 0.
* A unit's trim re-attaches when its line falls 0.6 to 0.75 V below VDD, and
* the bit's trim node, left floating above that point, then falls to meet the
* line. A falling line must cross that point slowly (about 0.04 V/ns at tt),
* because a fast line lets the node drop at once through the trims into OUTP,
* which rings the tank and dips the envelope.
* Every size scales with its line (2^k fingers of 0.34 pF) unless noted. The
* P1 and P2 widths carry trims of up to 37 percent that line the five bits up
* at tt, because neither a device's drive nor a line's load is exactly
* proportional to its width.

* first-stage pull-down, 0.42 um a finger at L = 1.6: NB falls over about 1 ns,
* so the output pull-up turns on gently and a rising line does not ring the tank
XDN1B4  NB4  B4   VSS  VSS  sky130_fd_pr__nfet_01v8  w=6.72  l=1.6   ad=1.949  as=1.949  pd=14.02  ps=14.02
XDN1B3  NB3  B3   VSS  VSS  sky130_fd_pr__nfet_01v8  w=3.36  l=1.6   ad=0.974  as=0.974  pd=7.30   ps=7.30
XDN1B2  NB2  B2   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.68  l=1.6   ad=0.487  as=0.487  pd=3.94   ps=3.94
XDN1B1  NB1  B1   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=1.6   ad=0.244  as=0.244  pd=2.26   ps=2.26
XDN1B0  NB0  B0   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1.6   ad=0.122  as=0.122  pd=1.42   ps=1.42

* first-stage pull-up, 0.42 um a finger at L = 2.5, trimmed: its slow charge
* of NB holds a falling line at VDD until the rising lines are near VDD
XDP1B4  NB4  B4   VDD  VDD  sky130_fd_pr__pfet_01v8  w=9.19  l=2.5   ad=2.665  as=2.665  pd=18.96  ps=18.96
XDP1B3  NB3  B3   VDD  VDD  sky130_fd_pr__pfet_01v8  w=4.43  l=2.5   ad=1.285  as=1.285  pd=9.44   ps=9.44
XDP1B2  NB2  B2   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2.15  l=2.5   ad=0.623  as=0.623  pd=4.88   ps=4.88
XDP1B1  NB1  B1   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.00  l=2.5   ad=0.290  as=0.290  pd=2.58   ps=2.58
XDP1B0  NB0  B0   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=2.5   ad=0.122  as=0.122  pd=1.42   ps=1.42

* output pull-down at L = 5.6: a falling line passes the trims' re-attach
* point at 0.02 to 0.07 V/ns over the corners, and the long gate is most of
* NB's load for the delay above. Bits 0 to 3 have 0.61, 0.56, 0.51 and 0.43 um
* a finger, so the lines falling together on a carry reach that point one
* after another and their trims re-attach in turn. GB4's 16 trims share one
* node, so its W/L is 0.83 of the scaled value at the same gate area.
XDN2B4  GB4  NB4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=7.45  l=6.13  ad=2.161  as=2.161  pd=15.48  ps=15.48
XDN2B3  GB3  NB3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=3.47  l=5.6   ad=1.006  as=1.006  pd=7.52   ps=7.52
XDN2B2  GB2  NB2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.04  l=5.6   ad=0.592  as=0.592  pd=4.66   ps=4.66
XDN2B1  GB1  NB1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.12  l=5.6   ad=0.325  as=0.325  pd=2.82   ps=2.82
XDN2B0  GB0  NB0  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.612 l=5.6   ad=0.177  as=0.177  pd=1.80   ps=1.80

* leave pull-down, 0.42 um a finger at L = 1.2, a PMOS from the line to VSS
* switched by NC (NB inverted, minimum inverter, 0.83 V threshold at tt): it
* adds 65 to 80 percent to the pull-down near VDD, which takes a falling line
* out of the units' conduction, and is off below about 1.1 V (tt), which
* leaves the re-attach point to the slow output pull-down
XDN3B4  NC4  NB4  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3B4  NC4  NB4  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4B4  VSS  NC4  GB4  VDD  sky130_fd_pr__pfet_01v8  w=6.72  l=1.2   ad=1.949  as=1.949  pd=14.02  ps=14.02
XDN3B3  NC3  NB3  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3B3  NC3  NB3  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4B3  VSS  NC3  GB3  VDD  sky130_fd_pr__pfet_01v8  w=3.36  l=1.2   ad=0.974  as=0.974  pd=7.30   ps=7.30
XDN3B2  NC2  NB2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3B2  NC2  NB2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4B2  VSS  NC2  GB2  VDD  sky130_fd_pr__pfet_01v8  w=1.68  l=1.2   ad=0.487  as=0.487  pd=3.94   ps=3.94
XDN3B1  NC1  NB1  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3B1  NC1  NB1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4B1  VSS  NC1  GB1  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=1.2   ad=0.244  as=0.244  pd=2.26   ps=2.26
XDN3B0  NC0  NB0  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP3B0  NC0  NB0  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
XDP4B0  VSS  NC0  GB0  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=1.2   ad=0.122  as=0.122  pd=1.42   ps=1.42

* output pull-up, 1 um a finger, trimmed: a line reaches VDD - 0.1 V in about
* 6 ns, slow enough that turning on all 31 units does not ring the tank
XDP2B4  GB4  NB4  VDD  VDD  sky130_fd_pr__pfet_01v8  w=16.3  l=0.15  ad=4.727  as=4.727  pd=33.18  ps=33.18
XDP2B3  GB3  NB3  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.320  as=2.320  pd=16.58  ps=16.58
XDP2B2  GB2  NB2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4.09  l=0.15  ad=1.186  as=1.186  pd=8.76   ps=8.76
XDP2B1  GB1  NB1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2.12  l=0.15  ad=0.615  as=0.615  pd=4.82   ps=4.82
XDP2B0  GB0  NB0  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.08  l=0.15  ad=0.313  as=0.313  pd=2.74   ps=2.74

.ends vglna_gates
