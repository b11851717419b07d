# nascent-steer

nascent-steer is a 2.44 GHz variable-gain low-noise amplifier IP for the receive chain of a Bluetooth LE and 802.15.4 radio on SKY130 at 1.8 V. One inductively degenerated common-source stage feeds a main cascode of two fingers and a binary-weighted array of 15 steering cascode cells. The steering cells drive the secondary of a transformer (k = 0.3) whose primary is the main cascode's resonant load, so the steered current couples back in phase instead of being dumped to the supply. The gain follows (1 + alpha k)/(1 + alpha), and the channel noise of the cascodes is partly cancelled, so a 4-bit static gain code gives about 9.8 dB of range with a noise-figure rise near 1.1 dB at typical. A source follower drives a 50 ohm test port. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A and II.B.

## 1. Block diagram

The top subcircuit `vglna` holds the drawn core `vglna_core`, the lumped coils, the gain-bit drivers and the test buffer.

```
            Lg        Cin                                 OUTP
RFIN ──────/\/\──────||────┬── G ── M1 ── X ──┬── M2 ───────┬────── Lpri ──── VDD
                           │    │    │         │             ├── C_P ── VSS    ║ k = 0.3
                      Rbias  CGS   Ldeg        │             └── SF buffer ──||── RFOUT
                           │    │    │         └── steering cells (1, 2, 4, 8) ── OUTS ── Lsec ── VDD
IREF ── bias mirror ───────┘    S   VSS            gates GB0..GB3 from B0..B3     └── 1 k + 0.2 pF ── VSS
```

The blocks are listed in the table below. Every block is one subcircuit in its own file under `circuit/`.

| Block | Subcircuit | Contents |
|---|---|---|
| Input stage | `vglna_input` | M1 (nfet_01v8, 40 x 4 um, 4 mA) with a dummy finger at each end, gate-source MIM CGS (0.10 pF), Cin (3.2 pF) |
| Steering cascodes | `vglna_steer` | M2 (2 fingers) and 15 cells of 2 fingers, all 24 um nfet_01v8_lvt at L = 0.2 um, a dummy at each end of the row, one 0.30 pF MIM per finger gate |
| Transformer load | `vglna_load` | C_P (cap_mim_m3_1, 0.52 pF) on OUTP, and 1 kohm of res_high_po with 0.2 pF of MIM that damp the secondary's resonance near 7.2 GHz |
| Bias | `vglna_bias` | 1:40 mirror for M1 through 10.2 kohm of res_high_po, 1.8 pF on the reference |
| Gain-bit drivers | `vglna_gates` | a two-inverter driver per bit and one tied high for M2's gate, a weak pull-down per pin |
| Test buffer | `vglna_buffer` | nfet_01v8 source follower at 1.5 mA with its own copy of the reference and PMOS mirror, 9.8 pF output DC block |
| Coils | `vglna_coils` | Lg 11.15 nH, Ldeg 0.30 nH, Lpri 5.0 nH, Lsec 1.30 nH, k = 0.3, each with Q = 10 at 2.44 GHz |

The core (`vglna_core`: input stage, steering cascodes, load and bias) holds only NMOS devices, MIM capacitors and res_high_po on one substrate tie, and is drawn. The coils are ideal inductors with a series resistor, as the specification asks, and stay outside the drawn core with the drivers and the buffer, which are simulated from their netlists with estimated wire loads.

## 2. Results

The table below gives the specification's rows at the five corners of the configuration (tt, ss_hot, ss_cold, ff_hot, ff_cold) and over 30 mismatch samples where a row asks for them. The extracted-core columns come from `signoff run signoff/vglna.toml --release` (2026-12-21), in which the core is taken from its layout by Magic (capacitance only) and the coils, drivers and buffer from their netlists. The schematic column comes from `signoff run signoff/vglna.toml --only spec` on the committed state just before the core was drawn, with every block from its schematic and the core's estimated wire loads (the values of Changes for margin, Section 4). The worst column names the corner where the worst value fell.

| Row | Limit | Schematic, worst | Extracted core, typical | Extracted core, worst | Status |
|---|---|---|---|---|---|
| S21 at code 0, 2.40 to 2.48 GHz | at least 9 dB | 22.18 dB (ff_hot) | 23.86 dB | 21.80 dB (ff_hot) | met |
| Gain range, code 0 to 15, 2.44 GHz | at least 8 dB | 9.15 dB (ss_hot) | 9.81 dB | 9.01 dB (ss_hot) | met |
| Smallest step between codes | at least 0 dB | 0.092 dB (ss_cold) | 0.099 dB | 0.086 dB (ss_cold) | met |
| Gain range under mismatch, 30 samples at tt | at least 8 dB | 10.17 dB | 9.74 to 9.91 dB | 9.74 dB | met |
| Smallest step under mismatch, 30 samples at tt | at least 0 dB | 0.102 dB | 0.094 to 0.103 dB | 0.094 dB | met |
| Noise figure at code 0, 2.44 GHz | at most 5 dB | 2.71 dB (ss_hot) | 2.21 dB | 2.75 dB (ss_hot) | met |
| Noise-figure rise, code 0 to 15 | at most 1.5 dB | 1.19 dB (ss_hot) | 1.09 dB | 1.24 dB (ss_hot) | met |
| S11, band and all codes | at most -8 dB | -9.45 dB (ff_hot) | -11.57 dB | -9.58 dB (ff_hot) | met |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 4.50 (ff_cold) | 5.37 | 3.76 (ff_cold) | met |
| Supply power at code 0, 1.8 V, 27 C | at most 22 mW | 9.57 mW (ss) | 9.46 mW | 9.72 mW (ff) | met |
| Tone gain from power-up, tt (function_tt) | at least 9 dB | 25.21 dB | 24.85 dB | | met |
| Tone gain from power-up, all corners | at least 9 dB | 22.93 dB (ff_hot) | 24.85 dB | 22.58 dB (ff_hot) | met |
| Model S21 against the transistors, code 0, band | at most 0.5 dB | | 0.078 dB | 0.091 dB (ss_hot) | met |
| Noise-figure rise at tt (stretch) | at most 1.0 dB | 1.05 dB | 1.09 dB | | missed |
| IIP3 at code 0, from the model's cubic (stretch) | at least -12 dBm | | -20.8 dBm | | missed |

The configuration adds rows of its own, given in the table below (extracted core, same run).

| Row | Limit | Extracted core, worst |
|---|---|---|
| Smallest step, every corner | at least 0.03 dB | 0.086 dB (ss_cold) |
| Smallest step under mismatch, 30 samples at each corner | at least 0.03 dB | 0.081 dB (ss_cold) |
| Gain range under mismatch, 30 samples at each corner | at least 8 dB | 8.90 dB (ss_hot) |
| Model's fitted transformer coupling k_fit, with its sign | 0.2 to 0.4 | 0.310 (ss_hot) to 0.325 (ff_cold) |

signoff labels these rows "on the schematic" because the coils, drivers and buffer have no layout, and its note lists them; the core's figures come from its extraction. The rf bench prints more figures for reading from the same run. On the extracted core at tt they are k_eff 0.278 (((1 + alpha) G15/G0 - 1)/alpha with alpha = 15), S21 of 23.86, 24.79 and 25.73 dB at 2.40, 2.44 and 2.48 GHz, a peak at code 0 of 2.637 GHz and at code 15 of 2.669 GHz, a range of 10.03 and 9.55 dB at 2.40 and 2.48 GHz, a phase spread of 32 degrees over the codes, and a gain of 20.2 from the source to OUTP. The four crossings of the passives, supply and temperature against the devices meet every row on the extracted core (doc/crossings.rst). The margin work and its figures at every corner are in doc/margin.rst, the design failures in doc/failures.rst and the review table in doc/design_review.rst.

## 3. Layout

The core is drawn by `layout/vglna_core.py`, a klayout.db script that draws its own few primitives (a finger row with shared diffusion, a MIM with its via array, the res_high_po body, tap strips and a ring) and places and wires the core by hand. `make layout` writes `build/gds/vglna_core.gds`, and the picture below, `doc/vglna_core.png`, is drawn from it by `measure/plots.py` (`make plots`). The core is 146 by 90 um (13,140 um2, within the 150 by 150 um budget). The cascode row holds M2's two fingers at its centre and the 30 steering fingers in a mirrored, interleaved order (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 outward on each side), with a dummy at each end; M1's 40 fingers sit below it with X as a met2 sheet between the rows.

Each primitive was first drawn alone in a test cell beside a tap strip and taken through DRC in both decks and through `signoff extract`, from a scratch configuration that is not kept: the finger rows (M1, MB1 and a 33-finger cascode row), MIMs of 7 to 40 um and the resistor all came out clean and matched.

![vglna_core layout, drawn from the GDS by measure/plots.py](doc/vglna_core.png)

`signoff run signoff/vglna_core.toml` holds the core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 61 devices and 11 ports, 1,103 fF of extracted wiring, and the tone gain through the extracted core (22.58 dB worst, ff_hot). Its verdict is SIGNOFF PASS.

## 4. Model and datasheet

The datasheet is [doc/datasheet.md](doc/datasheet.md): ports, operating conditions, the electrical characteristics at the five corners, the gain-step table, the range over the band and the phase spread, noise figure against gain with k = 0 beside k = 0.3, IIP3, the model's agreement and the layout. Its tables are generated from the release run by `make tables`, and its plots by `make plots`.

`model/vglna.va` is the amplifier's small-signal model in Verilog-A (OpenVAF), fitted at every corner from the block testbenches by the model bench of `signoff/vglna.toml` and compared there with the whole amplifier on the extracted core. The figures below are from the release run.

| Figure | tt | Worst of the five corners |
|---|---|---|
| Greatest S21 error at code 0, 2.40 to 2.48 GHz | 0.078 dB | 0.091 dB (ss_hot) |
| Code-0 tank peak and Q against the testbench's | -0.04 % and +1.4 % | -0.09 % (ff_cold) and +1.44 % (ss_cold) |
| Range, transistors and model | 9.81 and 9.84 dB | |
| Noise-figure rise, transistors and model | 1.09 and 1.17 dB | |
| k_fit | 0.314 | 0.310 to 0.325 |
| IIP3 at code 0 from the recorded two-tone run | -20.8 dBm | (tt only) |

The cards of the typical corner are committed as `model/vglna_tt.inc` (generated by `make model-cards`) for use in a user's own deck, as the datasheet, Section 8, shows. `make touchstone` writes one Touchstone file per gain code, `build/touchstone/vglna_cNN.s2p` (50 ohm, 0.1 to 10 GHz), from the rf bench of the extracted core at typical, with scikit-rf. These files are built, not committed.

## 5. Ports

The ports of `vglna` are listed below. Code 0 is maximum gain.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm test output, DC-blocked on chip |
| B3, B2, B1, B0 | input | gain code, static 1.8 V CMOS, B3 is the MSB; a set bit turns on 8, 4, 2, 1 steering cells; an open pin reads 0 |
| IREF | input | 100 uA reference current into the IP, from a source returned to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

The drawn core `vglna_core` has the ports RFG, S, OUTP, OUTS, GM2, GB3 to GB0, IREF and VSS, each labelled on metal at its edge.

## 6. Use

`make` installs the Python packages and runs the rf and tran benches at typical, printing their tables. `make layout` draws the core. `make test` is the test command: it prints `signoff/pending`, runs the measurement code's tests (pytest), draws the core and then runs `signoff run` on `signoff/vglna_core.toml` and `signoff/vglna.toml`. `make steps`, `make pins` and `make model` run the mismatch steps, the gain-pin cases and the model bench at typical, and `make corners` runs rf and tran at every corner. Outside CI, `make crossings` runs rf and tran at the four crossings of `benches/crossings.toml`, `make mismatch-ss` runs the mismatch steps at ss_hot, and `make twotone` records the two-tone run of the extracted core at typical into `model/twotone_tt.csv` (about 10 minutes). `make model-cards` writes `model/vglna_tt.inc`, `make sweep` runs the model with k from 0 to 0.5 into `build/model/sweep.csv`, `make plots` draws the datasheet's PNG files from a whole sign-off run and the sweep, `make tables` writes the datasheet's tables from that run, and `make touchstone` writes the Touchstone files.

The benches are plain ngspice decks in `benches/`, and the Python package `measure` (numpy, scipy, scikit-rf, matplotlib) turns what they write into the figures. Python 3.11 with the packages of `requirements.txt` (the klayout module among them), ngspice 45, OpenVAF, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT` are needed.

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification's limits in `signoff/vglna.limits.toml` and `signoff/vglna_core.limits.toml` (locked copies, as are the corners in `signoff/corners.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. The drawn core's configuration gives SIGNOFF PASS. `signoff run signoff/vglna.toml --release` gave SIGNOFF PASS on 2026-12-21, with no item open. The two stretch rows are printed as missed and gate nothing (the noise-figure rise at tt, 1.09 dB against 1.0 dB, and IIP3, -20.8 dBm against -12 dBm), and `signoff/pending` keeps their status under keys of the project's own, with one finding on the tool notes.

The planted faults are patches under `tests/faults/`, each applied to a copy by the faults check: gain bits B0 and B1 swapped at their drivers (caught by the monotonic row), a dead LSB whose driver output never rises (caught by the smallest-step row), the transformer's secondary reversed (caught by the noise-figure rise, and a second time through the model, whose fitted k turns negative and fails model_k_fit), and in the layout one steering drain strapped to OUTP (caught by LVS).
