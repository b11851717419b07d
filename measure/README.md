# Measurement code

## 1. Operation

The ngspice benches write their vectors with `wrdata` (`wr_singlescale` and `wr_vecnames` set) into one run folder. Each command below reads that folder and prints its figures on stdout as `name = number`, one to a line. A run folder that is missing a file, holds a garbled table or lacks a needed frequency point gives one error line on stderr, a non-zero exit and no figure at all.

| Command | Bench | Files read |
| --- | --- | --- |
| `python3 -m measure.rf RUNDIR [--m2-fingers N]` | rf, codes 00 to 31 | `ac_band_p1_cNN.dat`, `ac_band_p2_cNN.dat`, `ac_wide_p1_cNN.dat`, `ac_wide_p2_cNN.dat`, `noise_cNN.dat`, `ac_outp_c00.dat`, `noise_contrib_cNN.dat` where present |
| `python3 -m measure.steps RUNDIR` | steps | `ac_c00.dat` to `ac_c31.dat` |
| `python3 -m measure.tran RUNDIR --vs-peak V --f0 HZ --periods N` | tran | `tran.dat` |
| `python3 -m measure.twotone RUNDIR --codes=C1,C2 --powers=P1,P2,...` | twotone | `twotone_cCC_mNN.dat` per code and power, and writes `twotone.csv` |
| `python3 -m measure.compression RUNDIR --codes=C1,C2 --powers=P1,P2,...` | compression | `compression_cCC_mNN.dat` per code and power, and writes `compression.csv` |
| `python3 -m measure.model` | model (a signoff command) | runs its own decks, see Section 5 |

The commands below turn finished runs into the user files and the datasheet.

| Command | Reads | Writes |
| --- | --- | --- |
| `python3 -m measure.sweep FOLDER --cards FILE` | `sweep_kK_gain.dat`, `sweep_kK_noise_cNN.dat` of `benches/model_sweep.sp` | `FOLDER/sweep.csv` (k, alpha, code, gain_db, nf_db at 2.44 GHz) |
| `python3 -m measure.touchstone RUNDIR FOLDER` | an rf run folder | `vglna_cNN.s2p` from the wide sweep, with the band sweep's points in its span |
| `python3 -m measure.plots --rf DIR --sweep CSV --gds DIR --out DIR` | rf corner folders, the sweep, the drawn blocks' GDS files | the datasheet's PNG files |
| `python3 -m measure.sensitivity coils RECORD plain=DIR qlg=DIR ...` | tt rf folders of `make coil-q` | `doc/coil_q_tt.csv` |
| `python3 -m measure.sensitivity reference RECORD RF TRAN TWOTONE` | tt rf, tran and twotone folders of `make iref-modes` | `doc/iref_tt.csv` |
| `python3 -m measure.tables SPEC DOCUMENT` | `values.csv` and the rf, bias, dynamic and model folders of a whole sign-off run, the records in `doc/` and `model/twotone_tt.csv` | the tables between the markers of the document |

## 2. Files

Every table has one header line of vector names and then rows of numbers. The first column is the scale (`frequency`, or `time` for a transient). A complex vector takes two columns of the same name (real, then imaginary).

The AC files hold exactly two complex vectors, V(NODE1) and then V(NODE2), with AC 1 behind 50 ohm at the driven port. The S-parameters follow from them as shown in the table below.

| Drive | Reflection | Transmission |
| --- | --- | --- |
| port 1 (`_p1_`) | S11 = 2 V(NODE1) - 1 | S21 = 2 V(NODE2) |
| port 2 (`_p2_`) | S22 = 2 V(NODE2) - 1 | S12 = 2 V(NODE1) |

The rf bench also writes `ac_outp_c00.dat` from the port 1 band sweep at code 0. It holds exactly one complex vector, `v(xdut.outp)`, the voltage on the core's output node OUTP with the same AC 1 source behind 50 ohm.

The band sweep must hold 2.40, 2.44 and 2.48 GHz within 1 Hz. The noise file holds `onoise_spectrum` alone, at points that are also band points.

A contribution file holds the noise1 plot of ngspice. Whole-device columns are kept and the sub-terms of each device are dropped. Resistors give `onoise_<device>` with `_thermal` and `_1overf` parts, BSIM4 transistors give `onoise.<device>` with `.id`, `.rd`, `.1overf` and similar parts. Other columns (`inoise_spectrum`, `onoise_spectrum`, a second `frequency`) are ignored.

## 3. Figures

The noise figure is F = 1 + N_out / (4 k T0 R_s |A_v|^2) with T0 = 290 K and R_s = 50 ohm. N_out is the square of `onoise_spectrum` and A_v is V(NODE2) of the port 1 band sweep at the same frequency. The port resistors are noiseless in the benches.

The rf command prints the figures below. Band figures take 2.40 to 2.48 GHz with both ends included, and spot figures are taken at 2.44 GHz.

| Figure | Definition |
| --- | --- |
| `s21_db` | least S21 at code 0 over the band |
| `range_db` | S21 at code 0 less S21 at code 31 |
| `step_db` | least of S21(c) - S21(c+1) for c = 0 to 30, negative where the gain rises |
| `nf_db` | NF at code 0 |
| `nf_rise_db` | NF at code 31 less NF at code 0 |
| `s11_db` | greatest S11 over the band and all codes |
| `rollett_k` | least Rollett K over every point of the band and wide sweeps, all codes |
| `k_eff` | ((1 + alpha) G31 / G0 - 1) / alpha, G = linear S21, alpha = 31 / `--m2-fingers` (2 by default) |
| `s21_2p40_db`, `s21_2p44_db`, `s21_2p48_db` | S21 at code 0 at 2.40, 2.44 and 2.48 GHz |
| `f_peak_ghz` | frequency of the greatest S21 at code 0 in the band sweep, from a parabola through the three points around the peak |
| `nf_last_db`, `s21_last_db` | NF and S21 at code 31 |
| `range_c30_db`, `nf_rise_c30_db` | range and rise to code 30 |
| `s11_c0_db` | S11 at code 0 |
| `step_7_8_db`, `step_15_16_db` | S21(7) - S21(8) and S21(15) - S21(16) |
| `f_peak_last_ghz` | as `f_peak_ghz`, at code 31 |
| `range_2p40_db`, `range_2p48_db` | as `range_db`, at 2.40 and 2.48 GHz |
| `phase_spread_deg`, `phase_spread_2p40_deg`, `phase_spread_2p48_deg` | greatest less least phase of S21 over the 32 codes, unwrapped in code order, at 2.44, 2.40 and 2.48 GHz |
| `av_outp` | \|V(OUTP)\| at code 0, a plain ratio to the 1 V open-circuit source |
| `s21_flatness_db` | greatest less least S21 at code 0 over the band |
| `s22_db`, `s12_db` | greatest S22 and S12 over the band and all codes |
| `gd_c00_ns`, `gd_last_ns` | group delay -d(phase of S21)/d(omega) at codes 0 and 31, from the band sweep |
| `gd_ripple_ns` | greatest less least group delay over the band and all codes |

The phase spread can't exceed 360 degrees. A larger unwrapped spread is an error.

A peak (at code 0 or code 31) on the first or last point of the sweep is printed as that point, with a warning on stderr. For every code with a contribution file, the rf command also writes `noise_contrib_cNN.txt` into the run folder. It lists the devices at 2.44 GHz, largest first, with the output noise density, the share of N_out and the part of F - 1 of each, and a total line.

The steps command reads one port 1 drive at 2.44 GHz for each code and prints `range_db`, `step_db`, `step_7_8_db` and `smallest_step_db` (equal to `step_db`), defined as for the rf bench. It then prints the whole step table given below.

| Figure | Definition |
| --- | --- |
| `gain_c00_db` to `gain_c31_db` | S21 of each code |
| `step_00_01_db` to `step_30_31_db` | S21(c) - S21(c+1), negative where the gain rises |

The tran command takes `v(rfout)` over the last `--periods` whole periods of `--f0`. The record is interpolated with a cubic spline onto 128 points a period, and the tone and its harmonics are found by single-bin DFTs. It prints the figures below. A record shorter than the periods asked is an error.

| Figure | Definition |
| --- | --- |
| `gain_db` | 20 log10(2 A_out / vs_peak), the power gain from the available power of the 50 ohm source into the 50 ohm load |
| `thd_db` | power of harmonics 2 and 3 against the fundamental, floored at -300 dB |

## 4. Two-tone and compression records

The twotone command reads the last 100 ns of G, X, OUTP and RFOUT for each code and power, on a uniform 1 ps grid, which puts the tones (2.44 and 2.45 GHz) and the third-order products (2.43 and 2.46 GHz) on whole bins of the 10 MHz spacing. It writes `twotone.csv` with the columns `code`, `node`, `pin_dbm` (available power per tone), `tone_v` (mean of the two tones), `im3_low_v`, `im3_high_v` and `floor_v`, all peak volts. The floor is the largest bin 10 to 20 spacings outside the pair. `make twotone` keeps the table as `model/twotone_tt.csv`.

IIP3 of one node and code comes from a cubic a1 v + a3 v^3 in the source EMF v, fitted only over the lowest run of powers whose tones rise 1 dB/dB (within 0.1) and whose mean products rise 3 dB/dB (within 0.5), with every product at least 20 dB above the floor. It prints `iip3_cCC_NODE_dbm` and the count of powers fitted, `iip3_cCC_NODE_points`. OUTP and RFOUT must give a fit at every code; G and X print only where they can be fitted, because their products can sit in the floor at every power.

The compression command reads the last 10 periods of the single 2.44 GHz tone at OUTP and RFOUT and writes `compression.csv` with the columns `code`, `node`, `pin_dbm`, `tone_v` and `gain_db`, the gain from the source EMF. The input 1 dB compression point, `p1db_cCC_NODE_dbm`, is where that gain has fallen 1 dB below its value at the lowest power, interpolated in dB between the powers that bracket it. A curve that never falls 1 dB is an error. `make compression` keeps the table as `doc/compression_tt.csv`.

## 5. Model

`measure.model` is the command of the model bench. It compiles `model/vglna.va` with OpenVAF, runs the block decks with the corner's header and netlist from signoff (`measure/spicerun.py`), fits one card per code (`measure/modelfit.py`), runs the model deck beside the amplifier deck and prints the figures below. Every S21 and NF figure is taken with 50 ohm ports, as in the rf bench.

| Figure | Definition |
| --- | --- |
| `s21_error_db` | greatest \|S21 model - S21 amplifier\| at code 0 over 2.40 to 2.48 GHz, in dB |
| `s21_error_2p40_db`, `s21_error_2p48_db` | signed error at the band edges |
| `amp_s21_db`, `model_s21_db` | S21 at code 0, 2.44 GHz |
| `amp_range_db`, `model_range_db` | S21 at code 0 less S21 at code 31, 2.44 GHz |
| `amp_nf_db`, `model_nf_db`, `amp_nf_rise_db`, `model_nf_rise_db` | NF at code 0 and its rise to code 31, 2.44 GHz |
| `amp_s11_db`, `model_s11_db` | S11 at code 0, 2.44 GHz |
| `s11_error`, `s11_error_c00`, `s11_error_c31` | greatest \|S11 model - S11 amplifier\| (complex, no unit) over 2.40 to 2.48 GHz, both codes and each |
| `s21_error_cNN_db`, `nf_error_cNN_db` | signed S21 error of greatest size over the band and NF error over 2.40, 2.44 and 2.48 GHz, codes 00 and 31 |
| `k_fit`, `k_coil` | transformer coupling with its sign fitted over all codes from the drains' impedance matrices, and that of the coil block alone |
| `alpha_last` | split at code 31 |
| `gamma1`, `gammac`, `noise_fit_error_db` | the corner's two noise coefficients and the greatest error of the 96 drain-current noise densities they give, in dB |
| `rph`, `cph_pf` | series R and C of the OUTS phase network |
| `tank_f_ghz`, `tank_q` | peak and Q of the testbench's impedance at OUTP, code 0 |
| `tank_f_error_pct`, `tank_q_error_pct` | the model's peak and Q against them |
| `k0p15_*`, `k0p45_*` | at tt only: the `s21_error_cNN_db` and `nf_error_cNN_db` figures with the amplifier's coils at k = 0.15 and 0.45 and the cards' k set alike |
| `k_law_s21_error_db`, `k_law_nf_error_db` | at tt only: the greatest size of those S21 and NF errors |
| `iip3_dbm`, `iip3_points` | at tt only: IIP3 from `model/twotone_tt.csv` and the number of lowest powers fitted |

The block decks and what the fit takes from each are listed below.

| Deck | Drive | Parameters |
| --- | --- | --- |
| `block_coils` | 1 A into each coil | `lg`, `rlg`, `ldeg`, `rdeg`, `lp`, `rp`, `ls`, `rs`, `k_coil` |
| `block_buffer` | 1 V at OUTP, then 1 A into RFOUT | `abuf`, `rbuf`, `csrc`, `cbuf`, `vnbuf` |
| `block_input` | 1 V behind 50 ohm with the drains at AC ground, then 1 V on each drain in turn | the input stage, the split and the reverse path, and the drain-current noise |
| `block_tank` | 1 A into OUTP and into OUTS, input ended in 50 ohm, buffer attached | `k`, the phase network and the drains' admittance |

The input stage keeps the coil block's gate coil and degeneration. Per code it fits the bias feed `rbias` at the gate, `cgs`, M1's `cgd` to X, `gm1` with its excess phase as a transcapacitance `cm1`, a noiseless input resistance `rin` and `cx`, and the drains' feedback into X (`grp`, `crp`, `grs`, `crs`), over 2.2 to 2.7 GHz. The split `alpha` and the forward parts `bxp` and `bxs` follow from the drain currents over V(X) less that feedback. The residuals are errors of the forward input voltage and the summed drain current, and of the input voltage under each drain drive, weighted by the drain swing that the tank gives that drain in the amplifier. Without the feedback from the drains, the model's S11 at code 0 misses the transistors' by 0.11 in reflection, because OUTP swings about 15 times the source voltage there.

The tank fit takes the input stage's own admittance at the drains out of the measured matrix before it fits k. The phase network on OUTS (series R and C) is fitted with k, since a first-order admittance cannot follow it and k would take up the difference (0.321 in place of 0.30 at tt). The rest of the drains' admittance is fitted from 2.2 to 3.0 GHz, to second order in frequency on V(OUTP).

The noise sources are the coils' and the bias feed's thermal noise, M1's drain noise of 4 k T `gamma1` `gm1`, a channel noise of 4 k T `gammac` `gx`/(1 + alpha) from X to OUTP and 4 k T `gammac` `gx` alpha/(1 + alpha) from X to OUTS, the thermal noise of the drains' conductances and the phase network, and the buffer's output noise. `gamma1` and `gammac` are one value each per corner, fitted by linear least squares to the OUTP, OUTS and summed drain-current noise of all 32 codes (at 2.40, 2.44 and 2.48 GHz), each density weighted by its own size. The partition and its cancelling by the transformer then follow from alpha and k, so the model's noise figure holds when k is set away from the fitted value.

The cubic for IIP3 is fitted to the lowest powers whose tones rise 1 dB/dB (within 0.1) and whose products rise 3 dB/dB (within 0.5).

## 6. Tests

`tests/test_measure.py` runs the decks of `tests/cases/` in ngspice (plain resistors and controlled sources, no PDK) and writes synthetic run folders for the command lines. It needs `ngspice` on the path and runs in about 15 s. `tests/test_model.py` fits synthetic block responses with known parameters (k of both signs, the two noise coefficients and the phase network among them) and a known cubic, and compiles the model into a temporary folder to run `model/example.sp` against the committed cards' S21 worked out in Python (it needs `openvaf` and `ngspice`); `tests/test_twotone.py` reads synthetic two-tone waveforms, and `tests/test_plots.py` reads the synthetic sweep `tests/cases/nf_gain_sweep.csv`.
