vglna model_va: the Verilog-A model at codes 0 and 15, ports as in model_amp
* ------------------------------------------------------------------------------
* model_va.sp    Fitted small-signal model, codes 0 and 15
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

N15     rfin15  rfout15  vdd  0  vglna_c15
VP1_15  s1_15  0  dc 0  ac 1
RP1_15  s1_15  rfin15   50  noisy=0
VP2_15  s2_15  0  dc 0  ac 0
RP2_15  s2_15  rfout15  50  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

ac lin 181 2.0e9 2.9e9
wrdata ac_band_p1_c00.dat v(rfin00) v(rfout00)
wrdata ac_band_p1_c15.dat v(rfin15) v(rfout15)
destroy all

noise v(rfout00) VP1_00 lin 3 2.40e9 2.48e9 1
setplot previous
wrdata noise_c00.dat onoise_spectrum
destroy all
noise v(rfout15) VP1_15 lin 3 2.40e9 2.48e9 1
setplot previous
wrdata noise_c15.dat onoise_spectrum
destroy all

alter VP1_00 ac = 0
alter VP1_15 ac = 0
alter VP2_00 ac = 1
alter VP2_15 ac = 1
ac lin 181 2.0e9 2.9e9
wrdata ac_band_p2_c00.dat v(rfin00) v(rfout00)
wrdata ac_band_p2_c15.dat v(rfin15) v(rfout15)
.endc
.end
