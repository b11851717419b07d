# nascent-steer

nascent-steer is a 2.44 GHz variable-gain low-noise amplifier IP for the receive chain of a Bluetooth LE and 802.15.4 radio on SKY130 at 1.8 V. One inductively degenerated common-source stage feeds a main cascode and a binary-weighted array of 15 steering cascode cells. The steering cells drive the secondary of a transformer (k = 0.3) whose primary is the main cascode's resonant load, so the steered current couples back in phase instead of being dumped to the supply. The gain follows (1 + alpha k)/(1 + alpha), and the channel noise of the cascodes is partly cancelled, so a 4-bit static gain code gives close to 9 dB of range with a noise-figure rise near 1.2 dB. A source follower drives a 50 ohm test port. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A and II.B.

## 1. Block diagram

The top subcircuit `vglna` holds the drawn core `vglna_core`, the lumped coils and the test buffer.

```
            Lg        Cin                                 OUTP
RFIN ──────/\/\──────||────┬── G ── M1 ── X ──┬── M2 ───────┬────── Lpri ──── VDD
                           │    │    │         │             ├── C_P ── VSS    ║ k = 0.3
                      Rbias  CGS   Ldeg        │             └── SF buffer ──||── RFOUT
                           │    │    │         └── M3 array (1, 2, 4, 8 cells) ── OUTS ── Lsec ── VDD
IREF ── bias mirror ───────┘    S   VSS            gates driven from B0..B3
```

| Block | Subcircuit | Contents |
|---|---|---|
| Input stage | `vglna_input` | M1 (nfet_01v8, 40 x 4 um, 4 mA), gate-source MIM CGS (0.10 pF), Cin (3.2 pF) |
| Steering cascodes | `vglna_steer` | M2 (3 fingers) and 15 cells of 2 fingers, all 24 um nfet_01v8_lvt; one 0.30 pF MIM per finger gate; a two-inverter driver per bit and one tied high for M2; a weak pull-down per pin |
| Transformer load | `vglna_load` | C_P (cap_mim_m3_1, 1.2 pF) |
| Bias | `vglna_bias` | 1:40 mirror for M1 through a 10 kohm res_high_po, 1:15 mirror for the buffer sink |
| Test buffer | `vglna_buffer` | nfet_01v8 source follower at 1.5 mA, 9.8 pF output DC block |
| Coils | `vglna_coils` | Lg 11.85 nH, Ldeg 0.30 nH, Lpri 3.10 nH, Lsec 1.10 nH, k = 0.3, each with Q = 10 at 2.44 GHz |

The coils are ideal inductors with a series resistor, as the specification asks, and are kept outside the drawn core. Every other part is a SKY130 device. The nets carry estimated wire loads as plain capacitors until the core is drawn.

## 2. Results

The table gives the specification's rows as last run by `signoff run signoff/vglna.toml` on the schematic (no layout is drawn yet), at the five corners of the configuration (tt, ss_hot, ss_cold, ff_hot, ff_cold) and over 30 mismatch samples at tt where the row asks for them. The typical column is the tt corner, and the worst column names the corner where the worst value fell.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21 at code 0, 2.40 to 2.48 GHz | at least 9 dB | 25.43 dB | 20.33 dB (ss_hot) | met on the schematic |
| Gain range, code 0 to 15, 2.44 GHz | at least 8 dB | 8.82 dB | 8.06 dB (ss_hot) | met on the schematic |
| Smallest step between codes | at least 0 dB | 0.075 dB | 0.075 dB (tt) | met on the schematic |
| Gain range under mismatch, 30 samples | at least 8 dB | 8.74 to 8.90 dB | 8.74 dB | met on the schematic |
| Smallest step under mismatch, 30 samples | at least 0 dB | 0.071 to 0.079 dB | 0.071 dB | met on the schematic |
| Noise figure at code 0, 2.44 GHz | at most 5 dB | 2.16 dB | 2.67 dB (ss_hot) | met on the schematic |
| Noise-figure rise, code 0 to 15 | at most 1.5 dB | 1.19 dB | 1.49 dB (ss_hot) | met on the schematic |
| S11, band and all codes | at most -8 dB | -13.1 dB | -10.2 dB (ff_hot) | met on the schematic |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 11.5 | 7.28 (ff_cold) | met on the schematic |
| Supply power at code 0, 1.8 V, 27 C | at most 22 mW | 9.93 mW | 10.39 mW (ff) | met on the schematic |
| Tone gain from power-up, tt (function_tt) | at least 9 dB | 25.94 dB | | met on the schematic |
| Tone gain from power-up, all corners | at least 9 dB | 25.94 dB | 21.43 dB (ss_hot) | met on the schematic |
| Model S21 against the transistors | at most 0.5 dB | | | not run: no model yet |
| Noise-figure rise at tt (stretch) | at most 1.0 dB | 1.19 dB | | missed on the schematic |
| IIP3 at code 0 (stretch) | at least -12 dBm | | | not run: no model yet |

The rf bench prints more figures for reading, taken from the same run. At tt they are a k_eff of 0.299 (((1 + alpha) G15/G0 - 1)/alpha with alpha = 10), S21 of 26.21 dB at 2.40 GHz, 26.08 dB at 2.44 GHz and 25.43 dB at 2.48 GHz, and a gain peak at code 0 of 2.410 GHz. The steps bench gives a 7-to-8 step of 0.21 to 0.29 dB over the 30 mismatch samples. The rows that are not met stand in `signoff/pending`, with everything of the specification that is not built yet (the drawn core, the model, the planted faults, the datasheet and the crossings outside CI).

## 3. Ports

The ports of `vglna` are listed below. Code 0 is maximum gain.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm test output, DC-blocked on chip |
| B3, B2, B1, B0 | input | gain code, static 1.8 V CMOS, B3 is the MSB; a set bit turns on 8, 4, 2, 1 steering cells; an open pin reads 0 |
| IREF | input | 100 uA reference current into the IP, from a source returned to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## 4. Use

`make` installs the Python packages and runs the rf and tran benches at typical, printing their tables. `make test` is the test command: it prints `signoff/pending`, runs the measurement code's tests (pytest) and then `signoff run signoff/vglna.toml`. `make steps` and `make pins` run the mismatch steps and the gain-pin cases, and `make corners` runs rf and tran at every corner.

The benches are plain ngspice decks in `benches/`, and the Python package `measure` (numpy, scikit-rf) turns what they write into the figures. Python 3.11 with the packages of `requirements.txt`, ngspice 45 and the SKY130 kit under `$PDK_ROOT` are needed.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification's limits in `signoff/vglna.limits.toml` (a locked copy, as are the corners in `signoff/corners.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN, as it is now.
