# nascent-steer

nascent-steer is a 2.44 GHz variable-gain low-noise amplifier IP for the receive chain of a Bluetooth LE and 802.15.4 radio on SKY130 at 1.8 V. One inductively degenerated common-source stage feeds a main cascode of two fingers and 31 steering cascode units of one finger under a 5-bit gain code. The steering units drive the secondary of a transformer (k = 0.3) whose primary is the main cascode's resonant load, so the steered current couples back in phase instead of being dumped to the supply. The gain follows (1 + alpha k)/(1 + alpha) with alpha = code/2, and the channel noise of the cascodes is partly cancelled, so the gain range is about 10.4 dB with a noise-figure rise of 0.85 dB at typical. A gain-code decoder in standard cells turns the five pins into 31 thermometer lines, one per unit, each with its own identical driver, so a one-code step moves exactly one unit. A lossy network on the secondary and a small tank trim per unit, switched by the unit's own line, hold the phase of S21 across the codes. A source follower drives a 50 ohm test port. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A and II.B.

This is the third generation's first step, which is not a release: every steering unit has its own gate line from a gain-code decoder in logic and its own driver. `signoff run signoff/vglna.toml` at commit 33a8b2f on 2026-12-22 (the run quoted in Sections 2 and 3) met every binding row of the specification on the extracted core, drivers and buffer at the five corners and under 30 mismatch samples at each, met both stretch rows, passed the decoder's five locked rows and caught all five planted faults. The envelope excursion of a code step under a tone, unmet in the second generation (1.15 dB at ss_hot), is now 0.31 dB at worst. The two phase rows of the project's own stay unmet and listed in `signoff/pending` (7.87 degrees at tt against 5, 14.59 at ff_cold against 10); the steering pairs of the next step are planned for them. That run ended SIGNOFF FAIL only because `signoff/pending` still held the excursion row, under which nothing failed any more; the row was removed at the next commit.

The second generation (one gate line a gain bit, binary drivers) was released at commit 048921f: `signoff run signoff/vglna.toml --release` on 2026-12-22 gave SIGNOFF OPEN (exit 0), with every binding row met on the extracted core, drivers and buffer, and three rows of the project's own recorded as out of reach after three attempts each: the phase spread at tt (7.3 against 5 degrees) and at every corner (15.6 degrees at ss_hot against 10), and the envelope excursion of a one-code step (1.15 dB at ss_hot against 1 dB). The three block configurations gave SIGNOFF PASS with `--release` at that commit. Its README and its datasheet describe it there; [doc/datasheet.md](doc/datasheet.md) still describes that release.

The first release (4 bits, 15 steering cells of two fingers) was signed off at commit d3caeef (`signoff run signoff/vglna.toml --release`, SIGNOFF PASS on 2026-12-21), with the following figures on its extracted core, worst of the five corners: S21 21.80 dB, range 9.01 dB, noise figure 2.75 dB, noise-figure rise 1.24 dB, S11 -9.58 dB, Rollett K 3.76, power 9.72 mW, tone gain 22.58 dB, model S21 error 0.091 dB. Its README and datasheet describe it at that commit.

## 1. Block diagram

The top subcircuit `vglna` holds the decoder `vglna_decoder`, the unit drivers `vglna_gates`, the drawn core `vglna_core`, the lumped coils and the test buffer.

```
                                                         OUTP ── trims (1 a unit, on its line)
            Lg        Cin                                  │
RFIN ──────/\/\──────||────┬── G ── M1 ── X ──┬── M2 ───────┬────── Lpri ──── VDD
                           │    │    │         │             ├── C_P ── VSS    ║ k = 0.3
                         Rbias  │  Ldeg        │             └── SF buffer ──||── RFOUT
                           │    │    │         └── 31 units ── OUTS ── Lsec ── VDD
IREF ── bias mirror ───────┘    S   VSS            │                 ├── 1 k + 0.2 pF ── VSS
                                                    │ GU00..GU30      ├── 59 ohm + 5.1 pF ── VSS
B4..B0 ── pull-downs ── decoder ── U00..U30 ── 31 unit drivers       └── 0.27 pF ── VSS
```

The blocks are listed in the table below. Every analog block is one subcircuit in its own file under `circuit/`; the decoder is SystemVerilog under `logic/` with a generated netlist of the kit's standard cells.

| Block | Subcircuit | Contents |
|---|---|---|
| Input stage | `vglna_input` | M1 (nfet_01v8, 40 x 3 um at L = 0.25 um, 4 mA) with a dummy finger at each end, Cin (3.2 pF) |
| Steering cascodes | `vglna_steer` | M2 (2 fingers) and 31 units of one finger, all 24 um nfet_01v8_lvt at L = 0.2 um, a dummy at each end of the row, one 0.30 pF MIM per finger gate; unit i on its own line GU(i); a tank trim per unit (1 x 1 um MIM from OUTP through a 2 um switch to the unit's line, gate on GM2) |
| Transformer load | `vglna_load` | C_P (cap_mim_m3_1, 0.42 pF) on OUTP; on OUTS the damping of the secondary (1 kohm of res_high_po with 0.2 pF) and the phase network (two res_high_po_5p73 of about 118 ohm in parallel with a 5.1 pF DC block, and 0.27 pF of MIM) |
| Bias | `vglna_bias` | 1:40 mirror (MB1, one 3 um finger at L = 0.25 um) for M1 through 10.2 kohm of res_high_po, 1.8 pF on the reference |
| Gain-code decoder | `vglna_decoder` | `logic/vglna_decoder.sv`: U(i) high when the code exceeds i, i = 0 to 30, combinational; 53 sky130_fd_sc_hd cells from the stock flow's routed netlist, turned into SPICE by `logic/netlist.py` |
| Unit drivers | `vglna_gates` | 31 identical two-stage drivers, one a unit line (first stage 0.42/1.6 and 0.42/2.5 um, output 0.5/0.15 um up and 0.612/5.6 um down, so a falling line passes the trim's re-attach point slowly), one minimum pair tied high for M2's gate, a weak pull-down per pin |
| Test buffer | `vglna_buffer` | nfet_01v8 source follower (26 x 5 um at L = 0.15 um) over a 3.5 mA sink (40 copies of MB3, 4 um at L = 0.5 um), with its own copy of the reference and PMOS mirror, 9.8 pF output DC block; 3.80 mA at tt |
| Coils | `vglna_coils` | Lg 15.0 nH, Ldeg 0.12 nH, Lpri 5.0 nH, Lsec 2.6 nH, k = 0.3, each with Q = 10 at 2.44 GHz |

The core, the drivers and the buffer are drawn, and every row runs on their extraction. The decoder runs as its standard cells (the kit's cell netlists enter every simulation through the configuration's `[spice] include`), and its layout is the flow's, not placed with the core. The coils are ideal inductors with a series resistor, as the specification asks, and stay schematic outside the IP. The top level carries estimated wires between the blocks (10 fF on GM2 and on each unit line, 5 fF on OUTP) and a zero-volt source, VLOGIC, through which the decoder and the drivers take their supply, so that their current is read apart.

## 2. Results

The table below gives the specification's rows from `signoff run signoff/vglna.toml` at commit 33a8b2f on 2026-12-22, on the extracted core, drivers and buffer (Magic, capacitance only) with the decoder as standard cells and the coils from their netlists, at the five corners of the configuration (tt, ss_hot, ss_cold, ff_hot, ff_cold) and over 30 mismatch samples at each corner where a row asks for them. signoff labels every row "on the schematic" because the coils and the decoder are simulated from netlists, and its notes name them. The worst column names the corner where the worst value fell.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| S21 at code 0, least over 2.40 to 2.48 GHz | at least 9 dB | 24.64 dB | 22.10 dB (ff_hot) | met |
| Gain range, code 0 to 31, 2.44 GHz | at least 8 dB | 10.19 dB | 8.99 dB (ss_hot) | met |
| Smallest step between codes | at least 0 dB | 0.067 dB | 0.056 dB (ff_cold) | met |
| Gain range under mismatch, 30 samples at each corner | at least 8 dB | | 8.87 dB (ss_hot) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0 dB | | 0.054 dB (ff_cold) | met |
| Noise figure at code 0, 2.44 GHz | at most 5 dB | 2.72 dB | 3.27 dB (ss_hot) | met |
| Noise-figure rise, code 0 to 31 | at most 1.5 dB | 0.85 dB | 1.18 dB (ff_hot) | met |
| S11, band and all codes | at most -8 dB | -11.28 dB | -10.02 dB (ff_cold) | met |
| Rollett K, 0.1 to 10 GHz, all codes | above 1 | 10.1 | 6.91 (ff_cold) | met |
| Supply power at code 0, 1.8 V, 27 C | at most 22 mW | 13.85 mW | 14.00 mW (ff_hot) | met |
| Tone gain from power-up, all corners | at least 9 dB | 25.14 dB | 22.53 dB (ff_hot) | met |
| Model S21 against the transistors, code 0, band | at most 0.5 dB | 0.166 dB | 0.207 dB (ff_cold) | met |
| Noise-figure rise at tt (stretch) | at most 1.0 dB | 0.85 dB | | met |
| IIP3 at code 0 at OUTP, from the model's cubic (stretch) | at least -12 dBm | -11.54 dBm | | met |

The decoder's locked rows are given in the table below (same run). The testbench and the power-up test run in Icarus, and the flow script runs the kit's stock OpenROAD flow on sky130hd and times the routed decoder with one corner loaded at a time, each with a 5 percent derate, against a virtual clock of 62.5 ns (a 16 MHz gain control).

| Row | Limit | Figure | Status |
|---|---|---|---|
| Testbench mismatches, every code and every one-code, 0-to-31 and 31-to-0 step | 0 | 0 of 3,038 output checks | met |
| Unknown outputs after power-up, pins open behind pull-downs | 0 | 0 | met |
| Least setup slack, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) | at least 0 ns | 35.56 ns (slow) | met |
| Least hold slack, slow and fast | at least 0 ns | 0.111 ns (fast) | met |
| Violations after detailed routing | 0 | 0 | met |

The configuration adds rows of its own, given in the table below (same run).

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Smallest step, every corner | at least 0.011 dB | 0.067 dB | 0.056 dB (ff_cold) | met |
| Smallest step under mismatch, 30 samples at each corner | at least 0.011 dB | | 0.054 dB (ff_cold) | met |
| M1's current change over the 32 codes | at most 5 % | 3.45 % | 4.49 % (ss_hot) | met |
| Model's fitted transformer coupling k_fit, with its sign | 0.2 to 0.4 | 0.305 | 0.304 to 0.305 | met |
| Model's reflection at RFIN against the amplifier, codes 0 and 31 | at most 0.02 | | 0.0048 (ss_cold) | met |
| Model S21 against the amplifier with k = 0.15 and 0.45, tt | at most 0.5 dB | 0.33 dB | | met |
| Model NF against the amplifier with k = 0.15 and 0.45, tt | at most 0.3 dB | 0.20 dB | | met |
| Envelope excursion on a code step under a tone, CI's steps | at most 1 dB | 0.15 dB | 0.31 dB (ff_cold, 8 to 24) | met |
| Phase spread of S21 over the codes, 2.44 GHz, tt | at most 5 deg | 7.87 deg | | missed, pending |
| Phase spread of S21 over the codes, 2.44 GHz | at most 10 deg | 7.87 deg | 14.59 deg (ff_cold) | missed, pending |

The same run printed the figures below, which no row holds. The static currents come from the tran bench (a transient from power-up, code 0 read at 384 to 400 ns, then code 31 at 440 to 460 ns), and the step figures from the dynamic bench (Section 6). The pins' current is what the five pin sources drive into the pull-downs, so it does not pass through VDD.

| Figure | tt | Worst of the five corners |
|---|---|---|
| Decoder and drivers from VDD, code 0 | 0.002 uA | 0.32 uA (ff_hot) |
| Decoder and drivers from VDD, code 31 | 0.08 uA | 1.37 uA (ss_cold) |
| Pins' current at code 31, all five pins high | 35.2 uA | 68.7 uA (ff_cold) |
| Settling to 0.1 dB after a code step, longest step | 39 ns (31 to 0) | 82 ns (ss_hot, 31 to 0) |
| Settling of a one-unit step (15 to 16, 16 to 15) | 10.2 ns | 16.8 ns (ss_hot) |
| Phase excursion during a step, beyond both codes' settled phases | 9.3 deg (0 to 31) | 9.3 deg (tt) |
| Lowest X during a step | 0.79 V | 0.58 V (ss_hot) |
| M1's drain-source voltage less its estimated saturation voltage, during a step | 0.50 V | 0.26 V (ss_hot) |

`make dynamic-all` runs every one-code step and back at tt and ss_hot, and five mismatch samples of CI's steps at both corners, outside CI; Changes for margin, Section 16, records it with the worst step. The margin work and its figures at every corner are in doc/margin.rst, the design failures in doc/failures.rst and the review table in doc/design_review.rst.

## 3. Layout

Three blocks are drawn, each by a short klayout.db script that places and wires its block by hand: `layout/vglna_core.py`, `layout/vglna_gates.py` and `layout/vglna_buffer.py`, with the primitives they share in `layout/primitives.py` (a finger row with shared diffusion, a MIM with its via array, tap strips, an n-well with its tap). `make layout` writes the three GDS files under `build/gds/`, and the pictures below are drawn from them by `measure/plots.py` (`make plots`). Each block has a configuration of its own, which requires zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and the tone gain at code 0 through the extracted block with the rest of the amplifier around it (locked row, at least 9 dB); the test command runs all three. The table below gives the blocks as drawn now, with the wiring that Magic extracted in the run of Section 2.

| Block | Size (um) | LVS | Extracted wiring | Configuration |
|---|---|---|---|---|
| `vglna_core` | 158.2 x 136.6 | matched, 38 ports | 2,186 fF | `signoff/vglna_core.toml` |
| `vglna_gates` | 13.16 x 159.64 | matched, 133 devices, 70 ports | 270 fF | `signoff/vglna_gates.toml` |
| `vglna_buffer` | 73.62 x 92.70 | matched, 8 devices, 5 ports | 649 fF | `signoff/vglna_buffer.toml` |

The core fits the architecture's 200 by 200 um. Its cascode row holds M2's two fingers at its centre on one OUTP strip and the 31 units on either side, even units to the right and odd units to the left (29 27 ... 03 01, M2, 00 02 ... 28 30), so that the units turn on alternately left and right and the conducting ones stay centred on M2; a dummy stands at each end, and the row's 33 fingers leave X at one end, where the dummy sits on X. M1's 40 fingers sit below the row with X as a met2 sheet between them. The 32 gate lines (GU00 lowest, then up to GU30, and GM2 on top) run in met2 at a 1 um pitch over the row, each gate MIM rising to its own line. The top band holds the 31 trims and their switches over C_P, one a unit at a 2.6 um pitch, each switch's source dropping to its unit's line, and the bottom band the phase network's 5.1 pF block and resistors under the gate MIMs. Adjacent unit lines couple by 16 to 19 fF.

![vglna_core layout, drawn from the GDS by measure/plots.py](doc/vglna_core.png)

![vglna_core cascode row](doc/vglna_core_row.png)

The drivers are one unit-driver cell placed 31 times in a column, every other one upside down so that neighbours share a tap, U00 at the bottom, with M2's driver and the five pull-downs on top. The unit lines leave the right edge in the order of the core's gate lines and the decoder's lines enter at the left. Each device is one finger of its schematic width, and the slow first-stage output NU has a short track, because its wiring adds directly to the envelope of a code step (Design failures, note 15). The 31 copies extract alike within 0.03 fF on every node. The pictures of the core and the drivers in `doc/` were drawn by `make plots` from the second generation's layouts and are not yet redrawn.

![vglna_gates layout](doc/vglna_gates.png)

The buffer's 9.8 pF output block fills its top. The follower and the sink share one SRC bus under it, MB3 is the last finger of the sink's diffusion so that the 1:40 ratio holds, and the PMOS mirror (MP1 MP2 MP2 MP1) stands with dummies in its own n-well. The extraction puts 10 fF of wiring on OUTP and 74 fF on SRC.

![vglna_buffer layout](doc/vglna_buffer.png)

The decoder's layout is the stock flow's (sky130hd, 53 cells on a 1,575 um^2 die), made by `logic/flow.sh`, and is not placed beside the core, because no top level is drawn yet.

## 4. Model and datasheet

`model/vglna.va` is the amplifier's small-signal model in Verilog-A (OpenVAF), fitted at every corner from the block testbenches by the model bench of `signoff/vglna.toml`, one card for each of the 32 codes, and compared there with the whole amplifier on the extracted blocks at codes 0 and 31. M1's drain noise and the cascodes' channel noise take one coefficient each per corner, so the partition noise and its cancelling follow alpha and k, and at tt the amplifier is also run with its coils at k = 0.15 and 0.45 beside cards with only k changed. The figures below are from the run of Section 2.

| Figure | tt | Worst of the five corners |
|---|---|---|
| Greatest S21 error at code 0, 2.40 to 2.48 GHz | 0.166 dB | 0.207 dB (ff_cold) |
| Greatest reflection error at RFIN, codes 0 and 31 | | 0.0048 (ss_cold) |
| S21 and NF errors at k = 0.15 and 0.45, codes 0 and 31 | 0.33 and 0.20 dB | (tt only) |
| k_fit | 0.305 | 0.304 to 0.305 |
| IIP3 at OUTP, code 0, from `model/twotone_tt.csv` (make twotone, 2026-12-22) | -11.54 dBm | (tt only) |

The cards of the typical corner are committed as `model/vglna_tt.inc` (generated by `make model-cards`) for use in a user's own deck; they were fitted on the second generation's release core and are not refitted for the current one, so the table's errors apply to the cards that the model bench fits, not to this file. `model/example.sp` runs them as written (Section 9 of the datasheet; a test runs it). `make touchstone` writes one Touchstone file per gain code, `build/touchstone/vglna_cNN.s2p` (50 ohm, 0.1 to 10 GHz with the band's 5 MHz points), from the rf bench at typical, with scikit-rf. These files are built, not committed.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the second generation's characteristics from its release run, its tables written by `make tables` and its plots by `make plots`. It is rewritten at the third generation's release; until then this README holds the figures of the decoder and the unit lines.

## 5. Ports

The ports of `vglna` are listed below. Code 0 is maximum gain and code 31 minimum gain.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm test output, DC-blocked on chip |
| B4, B3, B2, B1, B0 | input | gain code, 1.8 V CMOS, B4 is the MSB; code n turns on n steering units; an open pin reads 0 through a weak pull-down, which draws 4 to 14 uA from a pin held high |
| IREF | input | 100 uA reference current into the IP, from a source returned to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

The pins of one code change must arrive within 1 ns of each other. The decoder is combinational and reads the codes between: with B4 1 ns early on 15 to 16 it reads code 31 for that time, and the drivers are slow enough that such a glitch moves no unit (envelope within 0.19 dB of the two codes at every corner in the dynamic bench), but a longer skew is a code change of its own.

The inner ports are listed below. The drawn core's ports are labelled on metal at its edge.

| Block | Ports |
|---|---|
| `vglna_decoder` | B4 to B0 in, U30 to U00 out (U(i) high when the code exceeds i), VDD, VSS |
| `vglna_gates` | B4 to B0 (the pull-downs), U30 to U00 in, GM2 and GU30 to GU00 out, VDD, VSS |
| `vglna_core` | RFG, S, OUTP, OUTS, GM2, GU30 to GU00, IREF, VSS |

## 6. Use

`make` installs the Python packages, draws the three blocks and runs the rf and tran benches at typical, printing their tables. `make layout` draws the blocks, and `make logic` runs the decoder's testbenches in Icarus and its flow script, which leaves the rebuilt transistor netlist in `build/logic/`. `make test` is the test command: it prints `signoff/pending`, runs the measurement code's tests (pytest), draws the blocks, runs `make logic`, and then runs `signoff run` on `signoff/vglna_core.toml`, `signoff/vglna_gates.toml`, `signoff/vglna_buffer.toml` and `signoff/vglna.toml` together, printing each log when all have ended. `make gates` and `make buffer` run the drivers' and the buffer's own configurations. `make steps`, `make pins`, `make model`, `make bias` and `make dynamic` run the mismatch steps, the gain-pin cases, the model bench, M1's current and the supply current over the codes, and the code steps under a tone at typical, and `make corners` runs rf and tran at every corner.

The targets below run outside CI and write records that are committed.

| Target | Runs | Record | Time |
|---|---|---|---|
| `make twotone` | two-tone bench at tt, codes 0 and 31, G, X, OUTP and RFOUT | `model/twotone_tt.csv` | about 10 minutes |
| `make compression` | single-tone power sweep at tt, codes 0 and 31 | `doc/compression_tt.csv` | about 11 minutes |
| `make coil-q` | rf at tt with each coil's Q at 7, 10 and 15 | `doc/coil_q_tt.csv` | about 5 minutes |
| `make iref-modes` | rf, tran and two-tone at tt with IREF at 50, 100 and 150 uA | `doc/iref_tt.csv` | about 15 minutes |
| `make model-cards` | the model bench at tt | `model/vglna_tt.inc` | about 5 minutes |
| `make dynamic-all` | every one-code step up and down at tt and ss_hot, and five mismatch samples of the dynamic bench there | doc/margin.rst, Section 16 | about 40 minutes |

`make crossings` runs rf, tran, model and bias at the four crossings of `benches/crossings.toml`, and `make mismatch-ss` runs the mismatch steps at ss_hot. `make sweep` runs the model with k from 0 to 0.5 into `build/model/sweep.csv`, `make plots` draws the PNG files from a whole sign-off run and the sweep, `make tables` writes the datasheet's tables from that run, and `make touchstone` writes the Touchstone files.

The benches are plain ngspice decks in `benches/`, and the Python package `measure` (numpy, scipy, scikit-rf, matplotlib) turns what they write into the figures. Python 3.11 with the packages of `requirements.txt` (the klayout module among them), ngspice 45, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the stock OpenROAD flow under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT` are needed.

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification's limits in `signoff/vglna.limits.toml`, `signoff/vglna_logic.limits.toml`, `signoff/vglna_core.limits.toml`, `signoff/vglna_gates.limits.toml` and `signoff/vglna_buffer.limits.toml` (locked copies, as are the corners in `signoff/corners.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run`, which installs what the project uses and runs `make test`, prints its time. In a fresh clone with an empty HOME on 2026-12-22 (commit 277776d) it took 3,273 s, over the 30 minutes that CI allows, and ended with SIGNOFF PASS for `signoff/vglna_core.toml`, `signoff/vglna_gates.toml` and `signoff/vglna_buffer.toml` and SIGNOFF OPEN for `signoff/vglna.toml`, where only the rows listed in `signoff/pending` are unmet. `signoff/pending` also lists the run time, the round-5 findings that belong to the steering pairs, and the part of `make dynamic-all` that was not run.

The planted faults are patches under `tests/faults/`, each applied to a copy by the faults check: the pins B0 and B1 swapped at the decoder's inputs in the top level (caught by the monotonic row), unit 0's driver input tied to VSS so that its line never rises, in the schematic and the drawn drivers alike (caught by the smallest-step row), the transformer's secondary reversed (caught by the noise-figure rise, and a second time through the model, whose fitted k turns negative and fails model_k_fit), in the core's layout the drain strip of units 01 and 03 strapped to OUTP (caught by LVS), and in the decoder's SystemVerilog a comparison off by one (caught by the decoder's testbench row).
