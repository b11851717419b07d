* ------------------------------------------------------------------------------
* vglna_load.spice    Tank capacitor of the transformer primary
* ------------------------------------------------------------------------------

.subckt vglna_load OUTP VSS

XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
* 0.52 pF: with the devices and wire the 5 nH tank peaks at 2.62 GHz at tt,
* code 0, so the band stays below the peak at ss with the MIM high (2.53 GHz)
* and ff is not pushed far past it (2.71 GHz); the best worst case of both

.ends vglna_load
