vglna bias: M1 drain current, supply current and headroom over the 32 gain codes
* ------------------------------------------------------------------------------
* bias.sp    M1 current, supply current and headroom per code
* ------------------------------------------------------------------------------
.include circuit/vglna_core.spice
.include circuit/vglna_coils.spice
.include circuit/vglna_decoder.spice
.include circuit/vglna_gates.spice
.include circuit/vglna_buffer.spice
.include circuit/vglna.spice

.csparam vhigh = {vdd}

* ---- supply ramped from zero, and reference ----
* IREF steps to 99 and then 101 uA after 500 ns, which only the longer code 0
* run reaches; the step gives the mirror's gm
VDD   vdd  0  pwl(0 0 20n {vdd})
IREF  vdd  iref  pwl(0 100u 500n 100u 501n 99u 700n 99u 701n 101u 900n 101u)

* ---- device under test ----
XDUT  rfin  rfout  b4  b3  b2  b1  b0  iref  vdd  0  vglna

* ---- ports ----
RPORT1  rfin   0  50
RPORT2  rfout  0  50

* ---- gain bits through 1 kohm ----
.include benches/gain_bits.inc

.control
set num_threads=1

* M1's current is read from the degeneration coil's series resistor, outside
* the drawn core, so the same lines serve the extracted core
let r_deg = @r.xdut.xcoils.rld[resistance]

let i_first = 0
let i_last = 0
let x_first = 0
let x_last = 0
let i_max = 0
let i_min = 1
let margin_min = 10
let vov_est = 0

foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

  * ---- gain code ----
  let bit0 = vhigh * ($code - 2*floor($code/2))
  let bit1 = vhigh * (floor($code/2) - 2*floor($code/4))
  let bit2 = vhigh * (floor($code/4) - 2*floor($code/8))
  let bit3 = vhigh * (floor($code/8) - 2*floor($code/16))
  let bit4 = vhigh * floor($code/16)
  alter VB0 dc = $&bit0
  alter VB1 dc = $&bit1
  alter VB2 dc = $&bit2
  alter VB3 dc = $&bit3
  alter VB4 dc = $&bit4

  * ---- transient from power-up ----
  * the gate feed (10.2 kohm into about 3.5 pF, 36 ns) has settled by 450 ns
  if $code = 0
    tran 1n 900n 0 1n
  else
    tran 1n 500n 0 1n
  end

  meas tran vs_code avg v(xdut.s) from=450n to=500n
  meas tran vx_code avg v(xdut.xcore.x) from=450n to=500n
  meas tran vg_code avg v(iref) from=450n to=500n
  meas tran idd_code avg i(VDD) from=450n to=500n
  let i_code = vs_code / r_deg
  let idd_code_ma = -1000 * idd_code
  echo "idd_c{$code}_ma = $&idd_code_ma"

  * ---- overdrive from the mirror's gm ----
  * 2 I/gm of MB1 at 100 uA stands for M1's Vdsat (same current density). It
  * reads above the model's Vdsat (0.28 against 0.19 V at tt), so the margin
  * errs low.
  if $code = 0
    meas tran vg_low avg v(iref) from=650n to=700n
    meas tran vg_high avg v(iref) from=850n to=900n
    let gm_ref = 2e-6 / (vg_high - vg_low)
    let vov_est = 2 * 100e-6 / gm_ref
    let i_first = i_code
    let x_first = vx_code
  end
  if $code = 31
    let i_last = i_code
    let x_last = vx_code
  end

  let margin_code = vx_code - vs_code - vov_est
  if margin_code < margin_min
    let margin_min = margin_code
  end
  if i_code > i_max
    let i_max = i_code
  end
  if i_code < i_min
    let i_min = i_code
  end
  let i_code_ma = i_code * 1000
  echo "code $code: m1 $&i_code_ma mA, x $&vx_code V, iref $&vg_code V"
  destroy all
end

* ---- figures ----
let m1_ma_c00 = i_first * 1000
let m1_ma_c31 = i_last * 1000
let m1_change_pct = 100 * (i_max - i_min) / i_first
let m1_end_change_pct = 100 * abs(i_last - i_first) / i_first
echo "m1_ma_c00 = $&m1_ma_c00"
echo "m1_ma_c31 = $&m1_ma_c31"
echo "m1_change_pct = $&m1_change_pct"
echo "m1_end_change_pct = $&m1_end_change_pct"
echo "x_c00_v = $&x_first"
echo "x_c31_v = $&x_last"
echo "m1_vov_est_v = $&vov_est"
echo "m1_vds_margin_v = $&margin_min"
.endc
.end
