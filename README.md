# nascent-steer

nascent-steer is a 2.44 GHz variable-gain low-noise amplifier IP for the receive chain of a Bluetooth LE and 802.15.4 radio on SKY130 at 1.8 V. One inductively degenerated common-source stage feeds a main cascode of two fingers and a binary-weighted array of 31 steering cascode units of one finger under a 5-bit gain code. The steering units drive the secondary of a transformer (k = 0.3) whose primary is the main cascode's resonant load, so the steered current couples back in phase instead of being dumped to the supply. The gain follows (1 + alpha k)/(1 + alpha) with alpha = code/2, and the channel noise of the cascodes is partly cancelled, so the gain range is about 10.4 dB with a noise-figure rise of 0.85 dB at typical. A lossy network on the secondary and a small tank trim per unit hold the phase of S21 across the codes, and the gain-bit drivers are sized so that a code step under a running signal passes through no code of higher gain. A source follower drives a 50 ohm test port. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A and II.B.

This is the second generation, released at commit 048921f: `signoff run signoff/vglna.toml --release` on 2026-12-22 gave SIGNOFF OPEN (exit 0). Every binding row of the specification is met on the extracted core, drivers and buffer at the five corners and under 30 mismatch samples at each, and both stretch rows are met. Three rows of the project's own stand unmet, each recorded as out of reach after three attempts and listed in `signoff/pending` with its best figure, so the release is not SIGNOFF PASS: the phase spread of S21 over the codes at tt (7.3 against 5 degrees) and at every corner (15.6 degrees at ss_hot against 10), and the envelope excursion of a one-code step under a tone (1.15 dB at ss_hot against 1 dB). At the same commit `signoff run --release` gave SIGNOFF PASS on `signoff/vglna_core.toml`, `signoff/vglna_gates.toml` and `signoff/vglna_buffer.toml`. The datasheet, [doc/datasheet.md](doc/datasheet.md), describes this release.

The first release (4 bits, 15 steering cells of two fingers) was signed off at commit d3caeef (`signoff run signoff/vglna.toml --release`, SIGNOFF PASS on 2026-12-21), with the following figures on its extracted core, worst of the five corners: S21 21.80 dB, range 9.01 dB, noise figure 2.75 dB, noise-figure rise 1.24 dB, S11 -9.58 dB, Rollett K 3.76, power 9.72 mW, tone gain 22.58 dB, model S21 error 0.091 dB. Its README and datasheet describe it at that commit.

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
| Test buffer | `vglna_buffer` | nfet_01v8 source follower (26 x 5 um at L = 0.15 um) over a 3.5 mA sink (40 copies of MB3, 4 um at L = 0.5 um), with its own copy of the reference and PMOS mirror, 9.8 pF output DC block; 3.80 mA at tt |
| Coils | `vglna_coils` | Lg 15.0 nH, Ldeg 0.12 nH, Lpri 5.0 nH, Lsec 2.6 nH, k = 0.3, each with Q = 10 at 2.44 GHz |

The core (`vglna_core`: input stage, steering cascodes, load and bias), the drivers and the buffer are drawn, and every row runs on their extraction. The coils are ideal inductors with a series resistor, as the specification asks, and stay schematic outside the IP. The top level carries estimated wires between the drawn blocks (10 fF on GM2 and on each gate line, 5 fF on OUTP). The buffer's sink was sized for linearity: at code 0 the third-order products arose in the buffer, not the core, and 3.5 mA instead of 1.3 mA raised IIP3 at OUTP from -16.0 to -10.5 dBm, which came to -11.5 dBm once the buffer was drawn (Design failures, note 16). The buffer draws 3.78 to 3.82 mA at 1.8 V and 27 C at the process corners, within the architecture's 4 mA, and 4.13 mA at ff_hot (1.98 V, 85 C).

## 2. Results

The table below gives the specification's rows from the release run (`signoff run signoff/vglna.toml --release` at commit 048921f on 2026-12-22) on the extracted core, drivers and buffer (Magic, capacitance only) with the coils from their netlist, at the five corners of the configuration (tt, ss_hot, ss_cold, ff_hot, ff_cold) and over 30 mismatch samples at each corner where a row asks for them. signoff labels every row "on the schematic" because the coils have no layout, and its note names them. The worst column names the corner where the worst value fell.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21 at code 0, least over 2.40 to 2.48 GHz | at least 9 dB | 24.53 dB | 22.00 dB (ff_hot) | met |
| Gain range, code 0 to 31, 2.44 GHz | at least 8 dB | 10.41 dB | 9.31 dB (ss_hot) | met |
| Smallest step between codes | at least 0 dB | 0.067 dB | 0.056 dB (ff_cold) | met |
| Gain range under mismatch, 30 samples at each corner | at least 8 dB | | 9.22 dB (ss_hot) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0 dB | | 0.053 dB (ff_cold) | met |
| Noise figure at code 0, 2.44 GHz | at most 5 dB | 2.72 dB | 3.27 dB (ss_hot) | met |
| Noise-figure rise, code 0 to 31 | at most 1.5 dB | 0.85 dB | 1.19 dB (ff_hot) | met |
| S11, band and all codes | at most -8 dB | -11.30 dB | -10.05 dB (ff_cold) | met |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 10.0 | 6.82 (ff_cold) | met |
| Supply power at code 0, 1.8 V, 27 C | at most 22 mW | 13.85 mW | 14.00 mW (ff) | met |
| Tone gain from power-up, tt (function_tt) | at least 9 dB | 25.03 dB | | met |
| Tone gain from power-up, all corners | at least 9 dB | 25.03 dB | 22.43 dB (ff_hot) | met |
| Model S21 against the transistors, code 0, band | at most 0.5 dB | 0.165 dB | 0.205 dB (ff_cold) | met |
| Noise-figure rise at tt (stretch) | at most 1.0 dB | 0.85 dB | | met |
| IIP3 at code 0 at OUTP, from the model's cubic (stretch) | at least -12 dBm | -11.54 dBm | | met |

The configuration adds rows of its own, given in the table below (same run).

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Smallest step, every corner | at least 0.011 dB | 0.067 dB | 0.056 dB (ff_cold) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0.011 dB | | 0.053 dB (ff_cold) | met |
| M1's current change over the 32 codes | at most 5 % | 3.45 % | 4.49 % (ss_hot) | met |
| Model's fitted transformer coupling k_fit, with its sign | 0.2 to 0.4 | 0.305 | 0.304 to 0.305 | met |
| Model's reflection at RFIN against the amplifier, codes 0 and 31 | at most 0.02 | 0.0035 | 0.0047 (ss_cold) | met |
| Model S21 against the amplifier with k = 0.15 and 0.45, tt | at most 0.5 dB | 0.33 dB | | met |
| Model NF against the amplifier with k = 0.15 and 0.45, tt | at most 0.3 dB | 0.21 dB | | met |
| Phase spread of S21 over the codes, 2.44 GHz, tt | at most 5 deg | 7.31 deg | | missed, out of reach |
| Phase spread of S21 over the codes, 2.44 GHz | at most 10 deg | 7.31 deg | 15.63 deg (ss_hot) | missed, out of reach |
| Envelope excursion on a one-code step under a tone | at most 1 dB | 0.80 dB | 1.15 dB (ss_hot) | missed, out of reach |

The three rows out of reach each name the records of their three attempts in `signoff/vglna.toml` (`doc/attempts/`), and `signoff/pending` gives their reasons. The datasheet adds, from the same run, the headline gain at 2.44 GHz with the in-band flatness, S22, isolation and group delay, S21 at every code, the supply current at every code, and the settling time and gate-line skew after a code step, each at every corner, and from recorded runs at tt the IIP3 and P1dB at codes 0 and 31 at OUTP and RFOUT, the coils' Q sensitivity and the reference current as a mode. The margin work and its figures at every corner are in doc/margin.rst (the drawn buffer in its Section 14), the design failures in doc/failures.rst and the review table in doc/design_review.rst.

## 3. Layout

Three blocks are drawn, each by a short klayout.db script that places and wires its block by hand: `layout/vglna_core.py`, `layout/vglna_gates.py` and `layout/vglna_buffer.py`. The drivers' and the buffer's scripts share a small module of primitives, `layout/primitives.py` (a finger row with shared diffusion, a MIM with its via array, tap strips, an n-well with its tap); the PMOS rows, the n-well and the MIMs went through DRC and `signoff extract` alone before the blocks were drawn. `make layout` writes the three GDS files under `build/gds/`, and the pictures below are drawn from them by `measure/plots.py` (`make plots`). Each block has a configuration of its own, which requires zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and the tone gain at code 0 through the extracted block with the rest of the amplifier around it (locked row, at least 9 dB). The table below gives their figures from `signoff run --release` at commit 048921f on 2026-12-22.

| Block | Size (um) | LVS | Extracted wiring | Tone gain, worst | Verdict |
|---|---|---|---|---|---|
| `vglna_core` (`signoff/vglna_core.toml`) | 148.5 x 119.5 | 143 devices, 12 ports | 1,456 fF | 22.22 dB (ff_hot) | SIGNOFF PASS |
| `vglna_gates` (`signoff/vglna_gates.toml`) | 23.6 x 70.34 | 44 devices, 13 ports | 180 fF | 22.22 dB (ff_hot) | SIGNOFF PASS |
| `vglna_buffer` (`signoff/vglna_buffer.toml`) | 73.62 x 92.70 | 8 devices, 5 ports | 649 fF | 22.43 dB (ff_hot) | SIGNOFF PASS |

The core fits the 150 by 150 um budget. Its cascode row holds M2's two fingers at its centre on one OUTP strip, the B0 unit beside them, and the other 30 units mirrored about the centre in an interleaved order (4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 outward on each side), with a dummy at each end; the row's 33 fingers leave X at one end, where the dummy sits on X. M1's 40 fingers sit below the row with X as a met2 sheet between them. The six gate lines run over the row and the 33 gate MIMs. The top band holds the 31 trims and their switches over C_P, one finger row a bit, and the bottom band the phase network's 5.1 pF block and resistors under the gate MIMs.

![vglna_core layout, drawn from the GDS by measure/plots.py](doc/vglna_core.png)

![vglna_core cascode row](doc/vglna_core_row.png)

The drivers stand one row a bit, GB4 at the bottom and M2's driver at the top, so that their outputs leave the right edge in the order of the core's gate lines. Each device is one finger of its schematic width, and the slow first-stage outputs have tracks about 3 um long, because their wiring adds directly to the envelope excursion of a code step (Design failures, note 15).

![vglna_gates layout](doc/vglna_gates.png)

The buffer's 9.8 pF output block fills its top. The follower and the sink share one SRC bus under it, MB3 is the last finger of the sink's diffusion so that the 1:40 ratio holds, and the PMOS mirror (MP1 MP2 MP2 MP1) stands with dummies in its own n-well. The extraction puts 10 fF of wiring on OUTP and 74 fF on SRC.

![vglna_buffer layout](doc/vglna_buffer.png)

## 4. Model and datasheet

`model/vglna.va` is the amplifier's small-signal model in Verilog-A (OpenVAF), fitted at every corner from the block testbenches by the model bench of `signoff/vglna.toml`, one card for each of the 32 codes, and compared there with the whole amplifier on the extracted blocks at codes 0 and 31. M1's drain noise and the cascodes' channel noise take one coefficient each per corner, so the partition noise and its cancelling follow alpha and k, and at tt the amplifier is also run with its coils at k = 0.15 and 0.45 beside cards with only k changed. The figures below are from the release run.

| Figure | tt | Worst of the five corners |
|---|---|---|
| Greatest S21 error at code 0, 2.40 to 2.48 GHz | 0.165 dB | 0.205 dB (ff_cold) |
| Greatest reflection error at RFIN, codes 0 and 31 | 0.0035 | 0.0047 (ss_cold) |
| S21 and NF errors at k = 0.15 and 0.45, codes 0 and 31 | 0.33 and 0.21 dB | (tt only) |
| Range, transistors and model | 10.41 and 10.37 dB | |
| Noise-figure rise, transistors and model | 0.85 and 0.92 dB | |
| k_fit | 0.305 | 0.304 to 0.305 |
| IIP3 at OUTP, code 0, from `model/twotone_tt.csv` (make twotone, 2026-12-22) | -11.54 dBm | (tt only) |

The cards of the typical corner are committed as `model/vglna_tt.inc` (generated by `make model-cards`) for use in a user's own deck, and `model/example.sp` runs them as written (Section 9 of the datasheet; a test runs it). `make touchstone` writes one Touchstone file per gain code, `build/touchstone/vglna_cNN.s2p` (50 ohm, 0.1 to 10 GHz with the band's 5 MHz points), from the rf bench at typical, with scikit-rf. These files are built, not committed.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the second generation's characteristics from the release run, its tables written by `make tables` and its plots by `make plots`.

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

`make` installs the Python packages, draws the three blocks and runs the rf and tran benches at typical, printing their tables. `make layout` draws the blocks. `make test` is the test command: it prints `signoff/pending`, runs the measurement code's tests (pytest), draws the blocks and then runs `signoff run` on `signoff/vglna_core.toml`, `signoff/vglna_gates.toml`, `signoff/vglna_buffer.toml` and `signoff/vglna.toml`. `make gates` and `make buffer` run the drivers' and the buffer's own configurations. `make steps`, `make pins`, `make model`, `make bias` and `make dynamic` run the mismatch steps, the gain-pin cases, the model bench, M1's current and the supply current over the codes, and the code steps under a tone at typical, and `make corners` runs rf and tran at every corner.

The targets below run outside CI and write records that are committed.

| Target | Runs | Record | Time |
|---|---|---|---|
| `make twotone` | two-tone bench at tt, codes 0 and 31, G, X, OUTP and RFOUT | `model/twotone_tt.csv` | about 10 minutes |
| `make compression` | single-tone power sweep at tt, codes 0 and 31 | `doc/compression_tt.csv` | about 11 minutes |
| `make coil-q` | rf at tt with each coil's Q at 7, 10 and 15 | `doc/coil_q_tt.csv` | about 5 minutes |
| `make iref-modes` | rf, tran and two-tone at tt with IREF at 50, 100 and 150 uA | `doc/iref_tt.csv` | about 15 minutes |
| `make model-cards` | the model bench at tt | `model/vglna_tt.inc` | about 5 minutes |

`make crossings` runs rf, tran, model and bias at the four crossings of `benches/crossings.toml`, and `make mismatch-ss` runs the mismatch steps at ss_hot. `make sweep` runs the model with k from 0 to 0.5 into `build/model/sweep.csv`, `make plots` draws the PNG files from a whole sign-off run and the sweep, `make tables` writes the datasheet's tables from that run, and `make touchstone` writes the Touchstone files.

The benches are plain ngspice decks in `benches/`, and the Python package `measure` (numpy, scipy, scikit-rf, matplotlib) turns what they write into the figures. Python 3.11 with the packages of `requirements.txt` (the klayout module among them), ngspice 45, OpenVAF, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT` are needed.

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification's limits in `signoff/vglna.limits.toml`, `signoff/vglna_core.limits.toml`, `signoff/vglna_gates.limits.toml` and `signoff/vglna_buffer.limits.toml` (locked copies, as are the corners in `signoff/corners.toml` and `signoff/vglna_logic.limits.toml`, which no configuration includes yet, because the second generation has no logic). Its last line is the verdict, and only SIGNOFF PASS is signed off. The release run of the second generation (`signoff run signoff/vglna.toml --release`, commit 048921f, 2026-12-22) gave SIGNOFF OPEN: every binding row and both stretch rows are met, and the three rows of the project's own that stand unmet are recorded as out of reach after three attempts each (the phase rows in doc/margin.rst, Sections 8 and 14, and the envelope excursion in Section 10; the records of each attempt under `doc/attempts/`). They are the only rows in `signoff/pending`. The three block configurations gave SIGNOFF PASS with `--release` at the same commit. `.ci/run`, which installs what the project uses and runs `make test`, prints its time; in a fresh clone with an empty HOME on 2026-12-22 it took 700 s and ended with the same four verdicts.

The planted faults are patches under `tests/faults/`, each applied to a copy by the faults check: gain bits B0 and B1 swapped at their drivers, in the schematic and the drawn drivers (caught by the monotonic row), bit 0's driver input tied high so that the LSB is stuck on, in both as well (caught by the smallest-step row), the transformer's secondary reversed (caught by the noise-figure rise, and a second time through the model, whose fitted k turns negative and fails model_k_fit), and in the core's layout one steering drain strapped to OUTP (caught by LVS).
