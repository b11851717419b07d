* ------------------------------------------------------------------------------
* vglna_input.spice    Inductively degenerated common-source input stage
* ------------------------------------------------------------------------------
* M1 sets the input match with Ldeg (Re Zin = wT Ldeg) and Lg tunes out its Cgs.
* Diffusions are shared between neighbour fingers, so each finger owns half a
* strip (0.29 um long) on each side: as = ad = 0.145 W, ps = pd = W + 0.29 a finger.

.subckt vglna_input RFG G S X VSS

* input device
XM1 X G S VSS sky130_fd_pr__nfet_01v8 w=120 l=0.25 nf=40
+ ad=17.40 as=17.40 pd=131.60 ps=131.60
* 40 x 3 um at 4 mA: gm near 28 mS with Cgs near 0.17 pF, and a small Cgd
* against X's swing at code 0
* L = 0.25 um holds the current within 5 percent while X rises by up to
* 0.29 V from code 0 to code 31, where 0.15 um let it move by 11 to 18
* percent. At 0.30 um gm over Cgs falls by a further quarter, which the
* noise-figure rise cannot spare.

* row-end dummies, off, sharing the end source strips
XDM1_0 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1
+ ad=0.435 as=0.795 pd=3.29 ps=3.53
XDM1_1 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1
+ ad=0.435 as=0.795 pd=3.29 ps=3.53

* No gate-source MIM. M1's own Cgs has grown with L, and capacitance added
* here lowers gm over Cgs and so raises the noise-figure rise.

* DC block
XCIN G RFG sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3.2 pF: over ten times M1's Cgs, so the loop resonance hardly moves;
* bottom plate on RFG, where its 28 fF to substrate sits ahead of the series cap


.ends vglna_input
