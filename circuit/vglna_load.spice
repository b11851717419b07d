* ------------------------------------------------------------------------------
* vglna_load.spice    Tank capacitor and secondary damping
* ------------------------------------------------------------------------------

.subckt vglna_load OUTP OUTS VSS

XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
* 0.52 pF: with the devices and wire the 5 nH tank peaks at 2.63 GHz at tt,
* code 0, so the band stays below the peak at ss with the MIM high (2.52 GHz)
* and ff is not pushed far past it (2.76 GHz); the best worst case of both

* secondary damping
XRSN  OUTS  NSN  VSS  sky130_fd_pr__res_high_po_0p69 l=1
XCSN  NSN   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1 kohm and 0.2 pF: the secondary resonates near 7.2 GHz with the OUTS
* capacitance, where its coil's Q is about 30, and the drawn row couples X to
* OUTS by about 120 fF; without this the input showed negative resistance there
* at codes 6 to 12. At 2.44 GHz it is 1 kohm against the 20 ohm of Lsec.

* ---- estimated wire loads ----
* from the first core's extraction, until the core is drawn again
CWNSN  NSN  VSS  11f

.ends vglna_load
