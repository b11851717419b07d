* ------------------------------------------------------------------------------
* vglna_input.spice    Inductively degenerated common-source input stage
* ------------------------------------------------------------------------------
* M1 sets the input match with Ldeg (Re Zin = wT Ldeg) and Lg tunes out its Cgs.
* Diffusions are shared between neighbour fingers, so each finger owns half a
* strip (0.29 um long) on each side: as = ad = 0.145 W, ps = pd = W + 0.29 a finger.

.subckt vglna_input RFG G S X VSS

* input device
XM1 X G S VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.20 as=23.20 pd=171.60 ps=171.60
* 40 x 4 um, 4 mA: gm near 45 mS, and a small Cgd, because X swings at code 0
* and M1's Cgd feeds that swing back to G

* row-end dummies, off, sharing the end source strips
XDM1_0 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=0.58 as=1.06 pd=4.29 ps=4.53
XDM1_1 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=0.58 as=1.06 pd=4.29 ps=4.53

* gate-source extension
XCGS G S sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 0.10 pF: with M1's own Cgs, Lg stays under 12 nH and the input Q low,
* which keeps the Miller feedback from X small at code 0

* DC block
XCIN G RFG sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3.2 pF: about ten times Cgs with CGS, so the loop resonance hardly moves;
* bottom plate on RFG, where its 28 fF to substrate sits ahead of the series cap

* ---- estimated wire loads ----
* from the first core's extraction, until the core is drawn again
CWGIN   G    RFG  137f
CWRFG   RFG  VSS  27f
CWG     G    VSS  14f
CWSX    S    X    34f
CWSG    S    G    9f

.ends vglna_input
