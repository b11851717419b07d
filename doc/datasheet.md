# nascent-steer datasheet

2.4 GHz variable-gain low-noise amplifier with transformer-based noise cancelling, SKY130, 1.8 V

This datasheet describes the second generation (five gain bits, phase compensation, drivers that switch together). Every figure names the run that made it and says whether it comes from the extracted layout, the schematic or the model.

## 1. Description

nascent-steer is a variable-gain low-noise amplifier for the 2.40 to 2.48 GHz receive chain of a Bluetooth LE and 802.15.4 radio. It replaces the usual LNA and VGA pair with one stage. An inductively degenerated common-source device (M1) drives a node X that is shared by a main cascode (M2, two fingers) and 31 steering cascode units of one finger. M2 works into the primary of a transformer resonated by C_P, and the units drive its secondary (k = 0.3), so the steered current couples back into the primary in phase instead of being dumped to the supply. A static 5-bit code turns on 16, 8, 4, 2 and 1 units, which sets the split alpha = code/2 of the signal current between the secondary and the primary, from 0 at code 0 (maximum gain) to 15.5 at code 31. The gain then follows (1 + alpha k)/(1 + alpha), and the channel noise of the cascodes is partly cancelled by the same coupling, so the noise figure rises far less than with plain current steering. The technique is that of "CMOS Variable-Gain Low-Noise Amplifier Adopting Transformer-Based Noise Cancelling Technique for 5G NR FR2 Applications" (S. Kim, E. Kim, J. Kim, J. Han, IEEE Access, vol. 11, 2023), Sections II.A (gain control) and II.B (noise cancellation).

A lossy network on the secondary and a small tank trim per unit, released by the unit's own gate line, hold the phase of S21 across the codes. The gain-bit drivers are scaled to their lines and made before broken, so that a code step under a running signal passes through codes of lower gain and never through code 0. A source follower drives the 50 ohm test output.

```
            Lg        Cin                                 OUTP ── trims (1 a unit) ── GB4..GB0
RFIN ──────/\/\──────||────┬── G ── M1 ── X ──┬── M2 ───────┬────── Lpri ──── VDD
                           │         │         │             ├── C_P ── VSS    ║ k = 0.3
                         Rbias      Ldeg       │             └── SF buffer ──||── RFOUT
                           │         │         └── units (16, 8, 4, 2, 1) ── OUTS ── Lsec ── VDD
IREF ── bias mirror ───────┘        VSS            gates GB4..GB0 from B4..B0    ├── 1 k + 0.2 pF ── VSS
                                                                                 ├── 59 ohm + 5.1 pF ── VSS
                                                                                 └── 0.27 pF ── VSS
```

The core (`vglna_core`: input stage, cascodes, transformer load and bias), the gain-bit drivers (`vglna_gates`) and the test buffer (`vglna_buffer`) are drawn. The gate, degeneration and transformer coils are the user's, outside the IP (Section 3.3).

## 2. Ports

The ports of the top subcircuit `vglna` are listed below.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip |
| RFOUT | output | 50 ohm test output of the source follower, DC-blocked on chip |
| B4, B3, B2, B1, B0 | input | gain code, 1.8 V CMOS, B4 is the MSB; a set bit turns on 16, 8, 4, 2, 1 steering units; an open pin reads 0 |
| IREF | input | reference current into the IP, 100 uA nominal, from a source returned to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

The subcircuit also takes the coils' coupling and Q as instance parameters (`kps`, default 0.3, and `qlg`, `qld`, `qlp`, `qls`, default 10), which every figure of this datasheet leaves at their defaults unless it says otherwise.

## 3. Operating conditions

### 3.1 Absolute maximum ratings

No stress run was made. The ratings are those that the SKY130 kit gives for its 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8) and for cap_mim_m3_1; no pin of the IP goes beyond the supply. The largest RF input that was simulated is given in Section 7.

### 3.2 Recommended operating conditions

Every figure of this datasheet was simulated within the conditions below. The five corners of Section 4 combine their ends.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current IREF | 50 | 100 | 150 | uA |
| Gain-bit levels | 0 | | VDD | V |
| Source and load impedance | | 50 | | ohm |

The rows of the specification are stated at IREF = 100 uA. Section 6.2 gives the other currents as modes.

### 3.3 Coils

The gate, degeneration and transformer coils are not part of the IP. Every figure assumes the lumped coils of `circuit/vglna_coils.spice`, each an ideal inductor with the series resistance that sets its Q at 2.44 GHz, with the values below.

| Coil | Inductance (nH) | Q at 2.44 GHz | Connects |
|---|---|---|---|
| Gate, Lg | 15.0 | 10 | RFIN to the core's RFG |
| Degeneration, Ldeg | 0.12 | 10 | the core's S to VSS |
| Primary, Lpri | 5.0 | 10 | the core's OUTP to VDD |
| Secondary, Lsec | 2.6 | 10 | the core's OUTS to VDD |

The transformer's coupling is k = 0.3, with the dots at the drain ends (OUTP and OUTS), so that the steered current adds to the primary's flux. A transformer wound the other way makes the steered current subtract, and the noise-figure rise then grows to about 2.5 dB.

The table below gives the sensitivity to each coil's Q, with the other three at Q = 10, from `make coil-q` (the rf bench at tt on the extracted core, drivers and buffer, recorded in `doc/coil_q_tt.csv`). The gate coil's Q sets most of the noise figure (0.58 dB more at Q = 7 than at Q = 10) and, with the primary's, the gain. A gate coil of Q = 15 lowers the noise figure by 0.50 dB but brings S11 up to -9.6 dB, because the input match was set with Q = 10.

<!-- begin table coils: generated by make tables (measure/tables.py), do not edit -->
<!-- end table coils -->

## 4. Electrical characteristics

The figures of this section come from the release run of the sign-off (`signoff run signoff/vglna.toml --release`), on the extracted core, drivers and buffer (capacitance only) with the coils as above. The five corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and -40 C, resistors and capacitors high) and ff_hot and ff_cold (1.98 V, 85 and -40 C, resistors and capacitors low). The run's verdict is SIGNOFF OPEN: every binding row of the specification is met at the five corners and under 30 mismatch samples at each, and three rows of the project's own stand unmet, each recorded as out of reach after three attempts (the phase spread at tt and at every corner, Section 5.1, and the envelope excursion of a code step, Section 5.2). The table below gives each row of the specification, with min and max over the five corners.

<!-- begin table characteristics: generated by make tables (measure/tables.py), do not edit -->
<!-- end table characteristics -->

The headline gain is S21 at 2.44 GHz at code 0. The least S21 over 2.40 to 2.48 GHz is the figure that the specification's row holds, and the flatness is the greatest less the least S21 in the band at code 0. The table below gives these with the output match, the reverse isolation (the least of -|S12| over the band and all codes) and the group delay of S21, from the same run.

<!-- begin table headline: generated by make tables (measure/tables.py), do not edit -->
<!-- end table headline -->

![S21 of every gain code at typical](s21_codes.png)

![S11 over every code and Rollett K, typical](s11_k.png)

## 5. Gain control

### 5.1 Static gain

The table below gives S21 at 2.44 GHz for every code at every corner, and the step to the next code at typical, from the same run. The law alpha = code/2 gives a large first step and small last steps.

<!-- begin table steps: generated by make tables (measure/tables.py), do not edit -->
<!-- end table steps -->

The specification reads the range at 2.44 GHz only. Across the band the range and the phase of S21 move, as the table below shows per corner: the range at both band edges, the spread of the phase of S21 at 2.44 GHz over the 32 codes, and the gain peaks of codes 0 and 31.

<!-- begin table band: generated by make tables (measure/tables.py), do not edit -->
<!-- end table band -->

The phase spread stays above the project's aims of 5 degrees at tt and 10 degrees at every corner after three recorded attempts at its compensation: 7.3 degrees at tt and 15.6 degrees at worst (ss_hot), where the tank's peak lies at the band's upper edge. A receiver's gain control that switches codes during a packet must allow for it.

![Noise figure of every gain code at each corner](nf_codes.png)

### 5.2 Code changes under a signal

The dynamic bench of the sign-off steps the code 0 to 31, 15 to 16 and 7 to 8 and back under a -50 dBm tone at 2.44 GHz, with the five pins switched together through 1 kohm with 100 ps edges, as a receiver's automatic gain control does. The table below gives, from the release run, the worst envelope excursion beyond the two codes' levels, the longest time for the envelope to settle within 0.1 dB of its final level, and the greatest skew between the gate lines that switch together, read where they cross VDD - 0.1 V.

<!-- begin table dynamic: generated by make tables (measure/tables.py), do not edit -->
<!-- end table dynamic -->

The excursion stays above the project's aim of 1 dB at the ss corners after three recorded attempts at the drivers (1.15 dB at ss_hot on the 15 to 16 step, 0.80 dB at tt). The cause is the trims' release before their units conduct. The pins of one code change should be driven together: a pin that arrives late is a code change of its own.

## 6. Supply

### 6.1 Supply current

The table below gives the supply current from VDD at every code and corner, from the bias bench of the release run (a transient from power-up, read after 450 ns). It holds the core, the drivers and the buffer. The pins' pull-downs draw their current from the pins, about 36 uA from each pin held high, which is not included.

<!-- begin table supply: generated by make tables (measure/tables.py), do not edit -->
<!-- end table supply -->

### 6.2 Reference current as a mode

IREF sets the bias of M1 and of the buffer's sink. The table below gives the main figures at tt with IREF at 50, 100 and 150 uA, from `make iref-modes` (the rf, tran and two-tone benches on the extracted core, drivers and buffer, recorded in `doc/iref_tt.csv`). IIP3 is read at OUTP at code 0, as in Section 7. The rows of the specification are stated at 100 uA.

<!-- begin table reference: generated by make tables (measure/tables.py), do not edit -->
<!-- end table reference -->

## 7. Linearity

The two-tone bench (`make twotone`, `benches/twotone.sp`) drives two tones of equal available power at 2.44 and 2.45 GHz, from -50 to -30 dBm per tone in 5 dB steps, at codes 0 and 31, on the extracted core, drivers and buffer at tt, and reads the tones and the third-order products at G, X, OUTP and RFOUT (recorded in `model/twotone_tt.csv`). IIP3 comes from a cubic fitted only over the lowest powers where the tones rise 1 dB/dB and the products 3 dB/dB, at least 20 dB above the numerical floor. The compression bench (`make compression`, `benches/compression.sp`) drives one 2.44 GHz tone at -40 dBm and from -30 to -12 dBm in 2 dB steps (recorded in `doc/compression_tt.csv`), and P1dB is the available power at which the gain has fallen 1 dB from its value at -40 dBm. Both are input powers at RFIN, per tone for IIP3. The table below gives them at OUTP, the core's output node that the specification's IIP3 row reads, and at RFOUT, the test buffer's 50 ohm output.

<!-- begin table linearity: generated by make tables (measure/tables.py), do not edit -->
<!-- end table linearity -->

At code 0 the third-order products arise in the test buffer. The follower's current into the 50 ohm port distorts its gate-source voltage, and the distorted part drives current back into the tank through its gate capacitance, so the buffer sets IIP3 at OUTP as well as at RFOUT; with RFOUT loaded by 10 kohm instead of 50 ohm the products at OUTP fell by 24 dB. At code 31 the products arise at X in the core, where 31 cascode units share M1's current. RFOUT compresses first because the follower's 3.5 mA sink bounds its swing into 50 ohm. In a diagnostic run with RFOUT at 10 kohm, made with the buffer's earlier 1.3 mA sink (Changes for margin, Section 11), the core alone gave about -5 dBm at OUTP at code 0, so a receiver that takes its signal from OUTP into a high-impedance stage can expect more than the OUTP figures above.

## 8. Noise figure against gain

The noise figure against gain below comes from the Verilog-A model of Section 9 with the cards of the typical corner, run by `make sweep` (`benches/model_sweep.sp`); the lines are the model's, one curve a value of k from 0 to 0.5, each over the 32 codes. The points are the transistors at k = 0.3, from the rf bench of the release run at tt. k = 0 leaves the secondary as a load only, which is plain current steering into the supply.

![Noise figure against gain: model curves for k from 0 to 0.5 and transistor points](nf_gain.png)

## 9. Model

`model/vglna.va` is the amplifier's small-signal equivalent circuit in Verilog-A, compiled with OpenVAF. It holds the input series loop with the bias feed and M1's Cgd to X, node X with the cascodes' conductance and the split alpha/(1 + alpha) into OUTS, the reverse path from the drains into X, the transformer with its signed k, the phase network on OUTS, the admittance of the core and buffer at the two drains, the buffer's gain and output impedance, and the noise of M1, of the cascodes on each side of the split, of the coils, of the resistors and of the buffer. M1's drain noise and the cascodes' channel noise take one coefficient each per corner, so the partition noise and its cancelling follow alpha and k. The model is for AC and noise analyses only.

The model bench of the sign-off (`measure/model.py`) fits one card per gain code at each corner from four block testbenches at that corner (the coils, the input stage with its coils and drains driven in turn, the drains' impedance matrix of the extracted core with the buffer attached, and the buffer), and runs the model beside the whole amplifier at codes 0 and 31. The buffer's testbench takes its reference voltage from the bias block's netlist, since the core's sub-blocks have no layout of their own; every comparison with the amplifier runs on the extracted core, drivers and buffer. At tt it also runs the amplifier with its coils at k = 0.15 and 0.45 beside cards with only k changed. The table below gives the model's agreement at each corner from the release run.

<!-- begin table model: generated by make tables (measure/tables.py), do not edit -->
<!-- end table model -->

The cards of the typical corner are committed as `model/vglna_tt.inc` (generated by `make model-cards`), one `.model vglna_cNN vglna_model` per code. `model/example.sp` is a deck that runs as written from the project's root after `openvaf model/vglna.va -o build/model/vglna.osdi`: it places the cards of codes 0 and 31 between 50 ohm ports and prints S21 at 2.44 GHz and the range. A test of the project runs it on every landing and checks both codes within 0.1 dB of the cards' own figures. Cards of another corner are written by `signoff sim signoff/vglna.toml model --corner NAME` into its run folder (`vglna_params.inc`).

`make touchstone` writes one Touchstone file per gain code, `build/touchstone/vglna_cNN.s2p` (50 ohm), from the rf bench at tt on the extracted blocks: the wide sweep from 0.1 to 10 GHz with the band sweep's 5 MHz points from 2.0 to 2.9 GHz in its place. A test checks that a file's S21 at 2.44 GHz matches the bench's within 0.05 dB.

## 10. Layout

Three blocks are drawn, each by a short klayout.db script under `layout/` that shares its primitives from `layout/primitives.py`. Each has its own configuration, which requires zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and the tone gain at code 0 through the extracted block with the rest of the amplifier around it. The sizes and checks are given in the table below. The pictures are drawn from the GDS files by `measure/plots.py`.

| Block | Script | Size (um) | LVS | Configuration |
|---|---|---|---|---|
| Core, `vglna_core` | `layout/vglna_core.py` | 148.5 x 119.5 | 143 devices, 12 ports | `signoff/vglna_core.toml` |
| Gain-bit drivers, `vglna_gates` | `layout/vglna_gates.py` | 23.6 x 70.34 | 44 devices, 13 ports | `signoff/vglna_gates.toml` |
| Test buffer, `vglna_buffer` | `layout/vglna_buffer.py` | 73.62 x 92.70 | 8 devices, 5 ports | `signoff/vglna_buffer.toml` |

The core's cascode row holds M2's two fingers at its centre on one OUTP strip, the B0 unit beside them, and the other 30 units mirrored about the centre in an interleaved order, with a dummy at each end. M1's 40 fingers lie below the row. The gate MIMs, C_P, the trims and the phase network fill the bands above and below.

![vglna_core layout](vglna_core.png)

![vglna_core cascode row](vglna_core_row.png)

The drivers stand one row a bit, GB4 at the bottom and M2's driver at the top, so that their outputs leave the right edge in the order of the core's gate lines. The slow first-stage outputs have tracks about 3 um long, because their wiring adds directly to the envelope excursion of a code step.

![vglna_gates layout](vglna_gates.png)

The buffer's 9.8 pF output block fills its top. The follower and the sink share one SRC bus under it, MB3 is the last finger of the sink's diffusion so that the 1:40 ratio holds, and the PMOS mirror is interdigitated with dummies in its own n-well. The extraction puts 10 fF of wiring on OUTP.

![vglna_buffer layout](vglna_buffer.png)
