# nascent-steer

nascent-steer is a 2.44 GHz variable-gain low-noise amplifier IP for the receive chain of a Bluetooth LE and 802.15.4 radio on SKY130 at 1.8 V. One inductively degenerated common-source stage feeds a main cascode of two fingers and a binary-weighted array of 31 steering cascode units of one finger under a 5-bit gain code. The steering units drive the secondary of a transformer (k = 0.3) whose primary is the main cascode's resonant load, so the steered current couples back in phase instead of being dumped to the supply. The gain follows (1 + alpha k)/(1 + alpha) with alpha = code/2, and the channel noise of the cascodes is partly cancelled, so the gain range is about 10 dB with a noise-figure rise under 1 dB at typical. A lossy network on the secondary and a small tank trim per unit hold the phase of S21 across the codes, and the gain-bit drivers are sized so that a code step under a running signal passes through no code of higher gain. A source follower drives a 50 ohm test port. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A and II.B.

This is the second generation. The first release (4 bits, 15 steering cells of two fingers) was signed off at commit d3caeef (`signoff run signoff/vglna.toml --release`, SIGNOFF PASS on 2026-12-21), with the following figures on its extracted core, worst of the five corners: S21 21.80 dB, range 9.01 dB, noise figure 2.75 dB, noise-figure rise 1.24 dB, S11 -9.58 dB, Rollett K 3.76, power 9.72 mW, tone gain 22.58 dB, model S21 error 0.091 dB. Its README and datasheet describe it at that commit.

## 1. Block diagram

The top subcircuit `vglna` holds the drawn core `vglna_core`, the lumped coils, the gain-bit drivers and the test buffer.

```
            Lg        Cin                                 OUTP ── trims (1 a unit) ── GB4..GB0
RFIN ──────/\/\──────||────┬── G ── M1 ── X ──┬── M2 ───────┬────── Lpri ──── VDD
                           │    │    │         │             ├── C_P ── VSS    ║ k = 0.3
                         Rbias  │  Ldeg        │             └── SF buffer ──||── RFOUT
                           │    │    │         └── steering units (1, 2, 4, 8, 16) ── OUTS ── Lsec ── VDD
IREF ── bias mirror ───────┘    S   VSS            gates GB0..GB4 from B0..B4         ├── 1 k + 0.2 pF ── VSS
                                                                                       ├── 59 ohm + 5.1 pF ── VSS
                                                                                       └── 0.27 pF ── VSS
```

The blocks are listed in the table below. Every block is one subcircuit in its own file under `circuit/`.

| Block | Subcircuit | Contents |
|---|---|---|
| Input stage | `vglna_input` | M1 (nfet_01v8, 40 x 3 um at L = 0.25 um, 4 mA) with a dummy finger at each end, Cin (3.2 pF) |
| Steering cascodes | `vglna_steer` | M2 (2 fingers) and 31 units of one finger, all 24 um nfet_01v8_lvt at L = 0.2 um, a dummy at each end of the row, one 0.30 pF MIM per finger gate; a tank trim per unit (1 x 1 um MIM from OUTP through a 2 um switch to the unit's gate line, gate on GM2) |
| Transformer load | `vglna_load` | C_P (cap_mim_m3_1, 0.42 pF) on OUTP; on OUTS the damping of the secondary (1 kohm of res_high_po with 0.2 pF) and the phase network (two res_high_po_5p73 of about 118 ohm in parallel with a 5.1 pF DC block, and 0.27 pF of MIM) |
| Bias | `vglna_bias` | 1:40 mirror (MB1, one 3 um finger at L = 0.25 um) for M1 through 10.2 kohm of res_high_po, 1.8 pF on the reference |
| Gain-bit drivers | `vglna_gates` | a two-inverter driver per bit scaled to its line (2^k fingers) and made before broken, one minimum pair tied high for M2's gate, a weak pull-down per pin |
| Test buffer | `vglna_buffer` | nfet_01v8 source follower with its own copy of the reference and PMOS mirror, 9.8 pF output DC block |
| Coils | `vglna_coils` | Lg 15.0 nH, Ldeg 0.12 nH, Lpri 5.0 nH, Lsec 2.6 nH, k = 0.3, each with Q = 10 at 2.44 GHz |

The core (`vglna_core`: input stage, steering cascodes, load and bias) holds only NMOS devices, MIM capacitors and res_high_po on one substrate tie, and is drawn. The coils are ideal inductors with a series resistor, as the specification asks, and stay outside the drawn core with the drivers and the buffer, which are simulated from their netlists with estimated wire loads.

## 2. Results

The table below gives the specification's rows at the five corners of the configuration (tt, ss_hot, ss_cold, ff_hot, ff_cold) and over 30 mismatch samples at each corner where a row asks for them, then the project's own rows. The extracted-core columns come from `.ci/run` (the test command, `signoff run` on both configurations) in a fresh clone at commit 3093ace on 2026-12-22, in which the core is taken from its layout by Magic (capacitance only) and the coils, drivers and buffer from their netlists. The schematic column comes from `signoff sim signoff/vglna.toml rf --schematic` on the schematic with the core's estimated wire loads, at the state just before the core was drawn (commit 32a524f), and is left empty for the benches that did not run there. The worst column names the corner where the worst value fell.

| Row | Limit | Schematic, worst | Extracted core, typical | Extracted core, worst | Status |
|---|---|---|---|---|---|
| S21 at code 0, 2.40 to 2.48 GHz | at least 9 dB | 19.92 dB (ff_hot) | 22.08 dB | 19.56 dB (ff_hot) | met |
| Gain range, code 0 to 31, 2.44 GHz | at least 8 dB | 9.37 dB (ss_hot) | 10.37 dB | 9.37 dB (ss_hot) | met |
| Smallest step between codes | at least 0 dB | 0.060 dB (ff_cold) | 0.066 dB | 0.055 dB (ff_cold) | met |
| Gain range under mismatch, 30 samples at each corner | at least 8 dB | | 10.30 to 10.45 dB | 9.28 dB (ss_hot) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0 dB | | 0.064 to 0.068 dB | 0.052 dB (ff_cold) | met |
| Noise figure at code 0, 2.44 GHz | at most 5 dB | 3.29 dB (ss_hot) | 2.73 dB | 3.28 dB (ss_hot) | met |
| Noise-figure rise, code 0 to 31 | at most 1.5 dB | 1.28 dB (ff_hot) | 0.93 dB | 1.33 dB (ff_hot) | met |
| S11, band and all codes | at most -8 dB | -10.67 dB (ff_cold) | -11.44 dB | -10.19 dB (ff_cold) | met |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 8.24 (ff_cold) | 11.46 | 7.71 (ff_cold) | met |
| Supply power at code 0, 1.8 V, 27 C | at most 22 mW | | 9.91 mW | 9.98 mW (ff) | met |
| Tone gain from power-up, tt (function_tt) | at least 9 dB | | 22.54 dB | | met |
| Tone gain from power-up, all corners | at least 9 dB | | 22.54 dB | 19.96 dB (ff_hot) | met |
| Model S21 against the transistors, code 0, band | at most 0.5 dB | | 0.083 dB | 0.130 dB (ss_cold) | met |
| Noise-figure rise at tt (stretch) | at most 1.0 dB | 0.91 dB | 0.93 dB | | met |
| IIP3 at code 0, from the model's cubic (stretch) | at least -12 dBm | | -15.9 dBm | | missed |

The configuration adds rows of its own, given in the table below (same runs).

| Row | Limit | Schematic, worst | Extracted core, typical | Extracted core, worst | Status |
|---|---|---|---|---|---|
| Smallest step, every corner | at least 0.011 dB | 0.060 dB (ff_cold) | 0.066 dB | 0.055 dB (ff_cold) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0.011 dB | | 0.064 dB | 0.052 dB (ff_cold) | met |
| M1's current change over the 32 codes | at most 5 % | | 3.45 % | 4.49 % (ss_hot) | met |
| Model's fitted transformer coupling k_fit, with its sign | 0.2 to 0.4 | | 0.321 | 0.316 (ss_hot) to 0.326 (ff_cold) | met |
| Phase spread of S21 over the codes, 2.44 GHz, tt | at most 5 deg | 7.82 deg | 7.60 deg | | missed, pending |
| Phase spread of S21 over the codes, 2.44 GHz | at most 10 deg | 15.03 deg (ff_cold) | 7.60 deg | 14.43 deg (ff_cold) | missed, pending |
| Envelope excursion on a one-code step under a tone | at most 1 dB | | 0.78 dB | 1.10 dB (ss_hot) | missed, pending |

signoff labels every row "on the schematic" because the coils, drivers and buffer have no layout, and its note lists them; the core's figures come from its extraction. M1's current is 3.90 mA at code 0 and 4.04 mA at code 31 at tt, and its least margin of X over its saturation voltage is 0.27 V (ss_hot). After a code step the envelope settles within 0.1 dB of its final level in 37 ns at tt and 82 ns at worst (ss_hot, code 31 to 0), and the gate lines that switch together cross VDD - 0.1 V within 1.0 to 5.3 ns of each other. At ss_hot the 30 mismatch samples give a range of 9.28 to 9.45 dB and a smallest step of 0.075 to 0.079 dB.

The rf bench prints more figures for reading from the same run. At tt on the extracted core: S21 of 22.08, 22.51 and 22.88 dB at 2.40, 2.44 and 2.48 GHz, a peak at code 0 of 2.636 GHz and at code 31 of 2.750 GHz, a range of 10.47 and 10.27 dB at 2.40 and 2.48 GHz, a range and rise at code 30 (alpha 15, the first release's end point) of 10.30 and 0.94 dB, a phase spread of 8.0 and 7.1 degrees at 2.40 and 2.48 GHz, and k_eff 0.258 (((1 + alpha) G31/G0 - 1)/alpha with alpha = 15.5). The dynamic bench steps the code 0 to 31, 15 to 16 and 7 to 8 and back under a -50 dBm tone, with the pins switched together through 1 kohm and 100 ps edges; the envelope settles within 0.1 dB of its final level in 82 ns at worst. The four crossings of the passives, supply and temperature against the devices meet every binding row on the extracted core (doc/crossings.rst, Section 4). The margin work and its figures at every corner are in doc/margin.rst, the design failures in doc/failures.rst and the review table in doc/design_review.rst.

## 3. Layout

The core is drawn by `layout/vglna_core.py`, a klayout.db script that draws its own few primitives (a finger row with shared diffusion, a MIM with its via array, the res_high_po body with as many head contacts as its width holds, tap strips and a ring) and places and wires the core by hand. `make layout` writes `build/gds/vglna_core.gds`, and the picture below, `doc/vglna_core.png`, is drawn from it by `measure/plots.py` (`make plots`). The core is 148.5 by 119.5 um (17,746 um2, within the 150 by 150 um budget). The cascode row holds M2's two fingers at its centre on one OUTP strip, the B0 unit beside them, and the other 30 units mirrored about the centre in an interleaved order (4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 outward on each side), with a dummy at each end; the row's 33 fingers leave X at one end, where the dummy sits on X. M1's 40 fingers sit below the row with X as a met2 sheet between them. The six gate lines run over the row and the 33 gate MIMs, the 33rd (GB0's) in a fifth row under the first column. The top band holds the 31 trims and their switches over C_P, one finger row a bit, and the bottom band the phase network's 5.1 pF block and resistors under the gate MIMs, reached from OUTS by a met2 run.

![vglna_core layout, drawn from the GDS by measure/plots.py](doc/vglna_core.png)

`signoff run signoff/vglna_core.toml` holds the core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 143 devices and 12 ports, 1,456 fF of extracted wiring, and the tone gain through the extracted core (19.96 dB worst, ff_hot dB worst). Its verdict is SIGNOFF PASS.

## 4. Model and datasheet

`model/vglna.va` is the amplifier's small-signal model in Verilog-A (OpenVAF), fitted at every corner from the block testbenches by the model bench of `signoff/vglna.toml`, one card for each of the 32 codes, and compared there with the whole amplifier on the extracted core at codes 0 and 31. The figures below are from the same run.

| Figure | tt | Worst of the five corners |
|---|---|---|
| Greatest S21 error at code 0, 2.40 to 2.48 GHz | 0.083 dB | 0.130 dB (ss_cold) |
| Code-0 tank peak and Q against the testbench's | -0.65 % and -0.7 % | -0.65 % (tt) and -14.4 % (ff_cold) |
| Range, transistors and model | 10.37 and 10.44 dB | |
| Noise-figure rise, transistors and model | 0.93 and 0.91 dB | |
| k_fit | 0.321 | 0.316 to 0.326 |
| IIP3 at code 0 from the two-tone run recorded on 2026-12-22 | -15.9 dBm | (tt only) |

The phase network loads the tank to a Q near 4.5, and the model's second-order drain admittance, fitted from 2.2 to 3.0 GHz, reads that Q 12 to 14 percent low at the ff corners, where the tank lies near 2.9 GHz; S21 in the band still agrees within 0.04 dB there. The model's noise sources are still fitted per code.

The datasheet, [doc/datasheet.md](doc/datasheet.md), and its plots still describe the first release; they will be regenerated for the second generation, and `signoff/pending` lists them. The cards of the typical corner are committed as `model/vglna_tt.inc` (generated by `make model-cards`, now from the five-bit core) for use in a user's own deck. `make touchstone` writes one Touchstone file per gain code, `build/touchstone/vglna_cNN.s2p` (50 ohm, 0.1 to 10 GHz), from the rf bench of the extracted core at typical, with scikit-rf. These files are built, not committed.

## 5. Ports

The ports of `vglna` are listed below. Code 0 is maximum gain and code 31 minimum gain.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm test output, DC-blocked on chip |
| B4, B3, B2, B1, B0 | input | gain code, 1.8 V CMOS, B4 is the MSB; a set bit turns on 16, 8, 4, 2, 1 steering units; an open pin reads 0 |
| IREF | input | 100 uA reference current into the IP, from a source returned to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

The drawn core `vglna_core` has the ports RFG, S, OUTP, OUTS, GM2, GB4 to GB0, IREF and VSS, each labelled on metal at its edge.

## 6. Use

`make` installs the Python packages, draws the core and runs the rf and tran benches at typical, printing their tables. `make layout` draws the core. `make test` is the test command: it prints `signoff/pending`, runs the measurement code's tests (pytest), draws the core and then runs `signoff run` on `signoff/vglna_core.toml` and `signoff/vglna.toml`. `make steps`, `make pins`, `make model`, `make bias` and `make dynamic` run the mismatch steps, the gain-pin cases, the model bench, M1's current over the codes and the code steps under a tone at typical, and `make corners` runs rf and tran at every corner. Outside CI, `make crossings` runs rf, tran, model and bias at the four crossings of `benches/crossings.toml`, `make mismatch-ss` runs the mismatch steps at ss_hot, and `make twotone` records the two-tone run of the extracted core at typical into `model/twotone_tt.csv` (about 15 minutes). `make model-cards` writes `model/vglna_tt.inc`, `make sweep` runs the model with k from 0 to 0.5 into `build/model/sweep.csv`, `make plots` draws the PNG files from a whole sign-off run and the sweep, `make tables` writes the datasheet's tables from that run, and `make touchstone` writes the Touchstone files.

The benches are plain ngspice decks in `benches/`, and the Python package `measure` (numpy, scipy, scikit-rf, matplotlib) turns what they write into the figures. Python 3.11 with the packages of `requirements.txt` (the klayout module among them), ngspice 45, OpenVAF, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT` are needed.

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification's limits in `signoff/vglna.limits.toml` and `signoff/vglna_core.limits.toml` (locked copies, as are the corners in `signoff/corners.toml` and the limits of the buffer's and the drivers' own configurations, which have no layout yet). Its last line is the verdict, and only SIGNOFF PASS is signed off. On 2026-12-22 in a fresh clone, `signoff run signoff/vglna_core.toml` gave SIGNOFF PASS and `signoff run signoff/vglna.toml` gave SIGNOFF OPEN: every binding row of the specification is met on the extracted core at every corner and under mismatch, and the only items open are three rows of the project's own, each in `signoff/pending` with its figure and reason. The two phase rows stay open after three recorded attempts at the compensation (doc/margin.rst, Section 8), and the envelope excursion after three recorded attempts at the drivers (doc/margin.rst, Section 10). No release run was made of the second generation, because a release may not stand with these rows open. The stretch row for the noise-figure rise at tt is met (0.93 dB), and the IIP3 stretch row is printed as missed (-15.9 dBm against -12 dBm); `signoff/pending` also lists what is not built yet (the drawn buffer and drivers with their locked configurations, the model's physical noise and its checks across k, the second generation's datasheet) and two findings on the tool notes.

The planted faults are patches under `tests/faults/`, each applied to a copy by the faults check: gain bits B0 and B1 swapped at their drivers (caught by the monotonic row), a dead LSB whose driver output never rises (caught by the smallest-step row), the transformer's secondary reversed (caught by the noise-figure rise, and a second time through the model, whose fitted k turns negative and fails model_k_fit), and in the layout one steering drain strapped to OUTP (caught by LVS).
