* ------------------------------------------------------------------------------
* vglna_load.spice    Tank capacitor and secondary damping
* ------------------------------------------------------------------------------

.subckt vglna_load OUTP OUTS VSS

XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=14.76 l=14.76
* 0.44 pF: the unit trim capacitors (vglna_steer) add about 80 fF at code 0.
* With the devices and wire the 5 nH tank peaks at 2.62 GHz at tt, code 0,
* so the band stays below the peak at ss with the MIM high (2.48 GHz) and ff
* is not pushed far past it (2.80 GHz)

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
XCPH   NPH   VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5.1 pF: DC block, 13 ohm at 2.44 GHz
XCOS   OUTS  VSS  sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* 0.33 pF: raises the coupled share at the middle codes, where the lag is short

* ---- estimated wire loads ----
* from the first core's extraction, until the core is drawn again
CWNSN  NSN  VSS  11f

.ends vglna_load
