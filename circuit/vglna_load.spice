* ------------------------------------------------------------------------------
* vglna_load.spice    Tank capacitor and secondary damping
* ------------------------------------------------------------------------------

.subckt vglna_load OUTP OUTS VSS

XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=15.48
* 0.42 pF, narrow so that the core keeps its width: the unit trim capacitors
* (vglna_steer) add about 80 fF at code 0. With the devices and the drawn
* wire the 5 nH tank peaks at 2.64 GHz at tt, code 0, so the band stays below
* the peak at ss with the MIM high (2.49 GHz) and ff is not pushed far past
* it (2.82 GHz)

* secondary damping
XRSN  OUTS  NSN  VSS  sky130_fd_pr__res_high_po_0p69 l=1
XCSN  NSN   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1 kohm and 0.2 pF: the secondary resonates near 7.2 GHz with the OUTS
* capacitance, where its coil's Q is about 30, and the drawn row couples X to
* OUTS by about 120 fF; without this the input showed negative resistance there
* at codes 6 to 12. At 2.44 GHz it is 1 kohm against the 20 ohm of Lsec.

* ---- phase network ----
* The lag of the steered current into the secondary grows with the coupled
* share of the output, as the phase of S21 rises with the code.
XRPH0  OUTS  NPH  VSS  sky130_fd_pr__res_high_po_5p73 l=0.8
XRPH1  OUTS  NPH  VSS  sky130_fd_pr__res_high_po_5p73 l=0.8
* two of about 118 ohm in parallel, of the order of the 40 ohm of Lsec, so the
* turn is large while most of the current still reaches the secondary
XCPH   NPH   VSS  sky130_fd_pr__cap_mim_m3_1 w=57.2 l=43.7
* 5.1 pF: DC block, 13 ohm at 2.44 GHz; drawn wide to fill the band under
* the gate MIM array
XCOS   OUTS  VSS  sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
* 0.27 pF, with about 50 fF of the drawn OUTS run beside it: raises the
* coupled share at the middle codes, where the lag is short

.ends vglna_load
