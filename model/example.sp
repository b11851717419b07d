vglna example: typical model cards in a 50 ohm deck, codes 0 and 31
* ------------------------------------------------------------------------------
* example.sp    The vglna model between 50 ohm ports
* ------------------------------------------------------------------------------
* Run from the project's root:
*   openvaf model/vglna.va -o build/model/vglna.osdi
*   ngspice -b model/example.sp
* S21 is 2 V(RFOUT) with AC 1 behind the 50 ohm source.
.include model/vglna_tt.inc

VDD   vdd  0  1.8

* ---- code 0, maximum gain ----
N00   rfin00  rfout00  vdd  0  vglna_c00
VS00  in00  0  dc 0  ac 1
RS00  in00  rfin00  50
RL00  rfout00  0  50

* ---- code 31, minimum gain ----
N31   rfin31  rfout31  vdd  0  vglna_c31
VS31  in31  0  dc 0  ac 1
RS31  in31  rfin31  50
RL31  rfout31  0  50

.control
pre_osdi build/model/vglna.osdi
set num_threads=1
ac lin 81 2.40e9 2.48e9
meas ac vout_c00 find vm(rfout00) at=2.44e9
meas ac vout_c31 find vm(rfout31) at=2.44e9
let s21_c00_db = db(2 * vout_c00)
let s21_c31_db = db(2 * vout_c31)
let range_db = s21_c00_db - s21_c31_db
print s21_c00_db s21_c31_db range_db
.endc
.end
