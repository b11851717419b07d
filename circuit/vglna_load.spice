* ------------------------------------------------------------------------------
* vglna_load.spice    Tank capacitor of the transformer primary
* ------------------------------------------------------------------------------

.subckt vglna_load OUTP VSS

XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15
* 1.2 pF: with the devices, wire and the reflected secondary, the tank of
* 3.1 nH peaks between 2.41 (code 0) and 2.46 GHz (code 15)

.ends vglna_load
