vglna model_sweep: model gain and noise figure per code, transformer k swept
* ------------------------------------------------------------------------------
* model_sweep.sp    Noise figure against gain for k from 0 to 0.5
* ------------------------------------------------------------------------------
* Run from the project's root by make sweep, with the typical corner's cards.
* k = 0 leaves the secondary as a load only, which is plain current steering.
.include model/vglna_tt.inc

VDD  vdd  0  1.8

* ---- one model instance a code, each with its own noiseless ports ----
N00   rfin00  rfout00  vdd  0  vglna_c00
VP00  s00  0  dc 0  ac 1
RS00  s00  rfin00   50  noisy=0
RL00  rfout00  0  50  noisy=0
N01   rfin01  rfout01  vdd  0  vglna_c01
VP01  s01  0  dc 0  ac 1
RS01  s01  rfin01   50  noisy=0
RL01  rfout01  0  50  noisy=0
N02   rfin02  rfout02  vdd  0  vglna_c02
VP02  s02  0  dc 0  ac 1
RS02  s02  rfin02   50  noisy=0
RL02  rfout02  0  50  noisy=0
N03   rfin03  rfout03  vdd  0  vglna_c03
VP03  s03  0  dc 0  ac 1
RS03  s03  rfin03   50  noisy=0
RL03  rfout03  0  50  noisy=0
N04   rfin04  rfout04  vdd  0  vglna_c04
VP04  s04  0  dc 0  ac 1
RS04  s04  rfin04   50  noisy=0
RL04  rfout04  0  50  noisy=0
N05   rfin05  rfout05  vdd  0  vglna_c05
VP05  s05  0  dc 0  ac 1
RS05  s05  rfin05   50  noisy=0
RL05  rfout05  0  50  noisy=0
N06   rfin06  rfout06  vdd  0  vglna_c06
VP06  s06  0  dc 0  ac 1
RS06  s06  rfin06   50  noisy=0
RL06  rfout06  0  50  noisy=0
N07   rfin07  rfout07  vdd  0  vglna_c07
VP07  s07  0  dc 0  ac 1
RS07  s07  rfin07   50  noisy=0
RL07  rfout07  0  50  noisy=0
N08   rfin08  rfout08  vdd  0  vglna_c08
VP08  s08  0  dc 0  ac 1
RS08  s08  rfin08   50  noisy=0
RL08  rfout08  0  50  noisy=0
N09   rfin09  rfout09  vdd  0  vglna_c09
VP09  s09  0  dc 0  ac 1
RS09  s09  rfin09   50  noisy=0
RL09  rfout09  0  50  noisy=0
N10   rfin10  rfout10  vdd  0  vglna_c10
VP10  s10  0  dc 0  ac 1
RS10  s10  rfin10   50  noisy=0
RL10  rfout10  0  50  noisy=0
N11   rfin11  rfout11  vdd  0  vglna_c11
VP11  s11  0  dc 0  ac 1
RS11  s11  rfin11   50  noisy=0
RL11  rfout11  0  50  noisy=0
N12   rfin12  rfout12  vdd  0  vglna_c12
VP12  s12  0  dc 0  ac 1
RS12  s12  rfin12   50  noisy=0
RL12  rfout12  0  50  noisy=0
N13   rfin13  rfout13  vdd  0  vglna_c13
VP13  s13  0  dc 0  ac 1
RS13  s13  rfin13   50  noisy=0
RL13  rfout13  0  50  noisy=0
N14   rfin14  rfout14  vdd  0  vglna_c14
VP14  s14  0  dc 0  ac 1
RS14  s14  rfin14   50  noisy=0
RL14  rfout14  0  50  noisy=0
N15   rfin15  rfout15  vdd  0  vglna_c15
VP15  s15  0  dc 0  ac 1
RS15  s15  rfin15   50  noisy=0
RL15  rfout15  0  50  noisy=0
N16   rfin16  rfout16  vdd  0  vglna_c16
VP16  s16  0  dc 0  ac 1
RS16  s16  rfin16   50  noisy=0
RL16  rfout16  0  50  noisy=0
N17   rfin17  rfout17  vdd  0  vglna_c17
VP17  s17  0  dc 0  ac 1
RS17  s17  rfin17   50  noisy=0
RL17  rfout17  0  50  noisy=0
N18   rfin18  rfout18  vdd  0  vglna_c18
VP18  s18  0  dc 0  ac 1
RS18  s18  rfin18   50  noisy=0
RL18  rfout18  0  50  noisy=0
N19   rfin19  rfout19  vdd  0  vglna_c19
VP19  s19  0  dc 0  ac 1
RS19  s19  rfin19   50  noisy=0
RL19  rfout19  0  50  noisy=0
N20   rfin20  rfout20  vdd  0  vglna_c20
VP20  s20  0  dc 0  ac 1
RS20  s20  rfin20   50  noisy=0
RL20  rfout20  0  50  noisy=0
N21   rfin21  rfout21  vdd  0  vglna_c21
VP21  s21  0  dc 0  ac 1
RS21  s21  rfin21   50  noisy=0
RL21  rfout21  0  50  noisy=0
N22   rfin22  rfout22  vdd  0  vglna_c22
VP22  s22  0  dc 0  ac 1
RS22  s22  rfin22   50  noisy=0
RL22  rfout22  0  50  noisy=0
N23   rfin23  rfout23  vdd  0  vglna_c23
VP23  s23  0  dc 0  ac 1
RS23  s23  rfin23   50  noisy=0
RL23  rfout23  0  50  noisy=0
N24   rfin24  rfout24  vdd  0  vglna_c24
VP24  s24  0  dc 0  ac 1
RS24  s24  rfin24   50  noisy=0
RL24  rfout24  0  50  noisy=0
N25   rfin25  rfout25  vdd  0  vglna_c25
VP25  s25  0  dc 0  ac 1
RS25  s25  rfin25   50  noisy=0
RL25  rfout25  0  50  noisy=0
N26   rfin26  rfout26  vdd  0  vglna_c26
VP26  s26  0  dc 0  ac 1
RS26  s26  rfin26   50  noisy=0
RL26  rfout26  0  50  noisy=0
N27   rfin27  rfout27  vdd  0  vglna_c27
VP27  s27  0  dc 0  ac 1
RS27  s27  rfin27   50  noisy=0
RL27  rfout27  0  50  noisy=0
N28   rfin28  rfout28  vdd  0  vglna_c28
VP28  s28  0  dc 0  ac 1
RS28  s28  rfin28   50  noisy=0
RL28  rfout28  0  50  noisy=0
N29   rfin29  rfout29  vdd  0  vglna_c29
VP29  s29  0  dc 0  ac 1
RS29  s29  rfin29   50  noisy=0
RL29  rfout29  0  50  noisy=0
N30   rfin30  rfout30  vdd  0  vglna_c30
VP30  s30  0  dc 0  ac 1
RS30  s30  rfin30   50  noisy=0
RL30  rfout30  0  50  noisy=0
N31   rfin31  rfout31  vdd  0  vglna_c31
VP31  s31  0  dc 0  ac 1
RS31  s31  rfin31   50  noisy=0
RL31  rfout31  0  50  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi build/model/vglna.osdi
op

foreach kval 0 0.1 0.2 0.3 0.4 0.5
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    altermod vglna_c{$code} k = $kval
  end

  ac lin 3 2.40e9 2.48e9 1
  wrdata build/model/sweep_k{$kval}_gain.dat v(rfout00) v(rfout01) v(rfout02) v(rfout03) v(rfout04) v(rfout05) v(rfout06) v(rfout07) v(rfout08) v(rfout09) v(rfout10) v(rfout11) v(rfout12) v(rfout13) v(rfout14) v(rfout15) v(rfout16) v(rfout17) v(rfout18) v(rfout19) v(rfout20) v(rfout21) v(rfout22) v(rfout23) v(rfout24) v(rfout25) v(rfout26) v(rfout27) v(rfout28) v(rfout29) v(rfout30) v(rfout31)
  destroy all

  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    noise v(rfout{$code}) VP{$code} lin 3 2.40e9 2.48e9 1
    setplot previous
    wrdata build/model/sweep_k{$kval}_noise_c{$code}.dat onoise_spectrum
    destroy all
  end
end
.endc
.end
