vglna block_coils: impedances of the gate, degeneration and transformer coils
* ------------------------------------------------------------------------------
* block_coils.sp    Coil impedances for the model fit
* ------------------------------------------------------------------------------
.include circuit/vglna_coils.spice

VDD    vdd  0  {vdd}
XCOILS rfin  rfg  s  outp  outs  vdd  0  vglna_coils

* ---- far ends at AC ground ----
VRFG   rfg  0  0

* ---- 1 A drives: v() reads the impedance ----
ILG    0  rfin  dc 0  ac 1
ILD    0  s     dc 0  ac 1
IPRI   0  outp  dc 0  ac 1
ISEC   0  outs  dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 201 2.0e9 3.0e9
wrdata coils_p.dat v(rfin) v(s) v(outp) v(outs)
alter ILG ac = 0
alter ILD ac = 0
alter IPRI ac = 0
alter ISEC ac = 1
ac lin 201 2.0e9 3.0e9
wrdata coils_s.dat v(outp) v(outs)
.endc
.end
