vglna model_va: the Verilog-A model at codes 0 and 31, ports as in model_amp
* ------------------------------------------------------------------------------
* model_va.sp    Fitted small-signal model, codes 0 and 31
* ------------------------------------------------------------------------------
* vglna_params.inc holds one .model card a code, written by the fit.
.include vglna_params.inc

VDD   vdd  0  {vdd}

* ---- one model instance a code, each with its own ports ----
N00     rfin00  rfout00  vdd  0  vglna_c00
VP1_00  s1_00  0  dc 0  ac 1
RP1_00  s1_00  rfin00   50  noisy=0
VP2_00  s2_00  0  dc 0  ac 0
RP2_00  s2_00  rfout00  50  noisy=0

N31     rfin31  rfout31  vdd  0  vglna_c31
VP1_31  s1_31  0  dc 0  ac 1
RP1_31  s1_31  rfin31   50  noisy=0
VP2_31  s2_31  0  dc 0  ac 0
RP2_31  s2_31  rfout31  50  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

ac lin 181 2.0e9 2.9e9
wrdata ac_band_p1_c00.dat v(rfin00) v(rfout00)
wrdata ac_band_p1_c31.dat v(rfin31) v(rfout31)
destroy all

noise v(rfout00) VP1_00 lin 3 2.40e9 2.48e9 1
setplot previous
wrdata noise_c00.dat onoise_spectrum
destroy all
noise v(rfout31) VP1_31 lin 3 2.40e9 2.48e9 1
setplot previous
wrdata noise_c31.dat onoise_spectrum
destroy all

alter VP1_00 ac = 0
alter VP1_31 ac = 0
alter VP2_00 ac = 1
alter VP2_31 ac = 1
ac lin 181 2.0e9 2.9e9
wrdata ac_band_p2_c00.dat v(rfin00) v(rfout00)
wrdata ac_band_p2_c31.dat v(rfin31) v(rfout31)
.endc
.end
