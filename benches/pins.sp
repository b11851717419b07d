vglna pins: gain pin B0 driven low, left open and held at mid-supply
* ------------------------------------------------------------------------------
* pins.sp    Gain and supply current with B0 low, open, at 0.9 V
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna.spice

* ---- supply ramped from zero, and reference ----
VDD   vdd  0  dc {vdd}  pwl(0 0 20n {vdd})
IREF  vdd  iref  100u

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
VPORT1  s1  0  dc 0  ac 1
RPORT1  s1  rfin   50  noisy=0
RPORT2  rfout  0   50  noisy=0

* ---- gain bits through 1 kohm, B0's series resistor is the case under test ----
.include benches/gain_bits.inc

.control
set num_threads=1

* ---- B0 driven low, B0 open, B0 at 0.9 V ----
foreach case 0 1 2
  set name = low
  if $case = 1
    set name = open
    alter RB0 r = 1e12
  end
  if $case = 2
    set name = mid
    alter RB0 r = 1k
    alter VB0 dc = 0.9
  end
  tran 100p 200n 180n
  meas tran supply_current avg i(VDD) from=180n to=200n
  meas tran pin_voltage avg v(b0) from=180n to=200n
  let supply_ma = -supply_current*1000
  echo "supply_ma_b0_$name = $&supply_ma"
  echo "b0_v_$name = $&pin_voltage"
  ac lin 1 2.44e9 2.44e9
  let gain = db(2*v(rfout))
  echo "s21_db_b0_$name = $&gain"
  destroy all
end
.endc
.end
