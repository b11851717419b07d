# nascent-steer datasheet

2.4 GHz variable-gain low-noise amplifier with transformer-based noise cancelling, SKY130, 1.8 V

This datasheet describes the second generation (five gain bits, phase compensation, drivers that switch together), as released by the run `signoff run signoff/vglna.toml --release` of 2026-12-22 at commit 048921f. Every figure names the run that made it and says whether it comes from the extracted layout, the schematic or the model.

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

No stress run was made. The ratings are those that the SKY130 kit gives for its 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8) and for cap_mim_m3_1. OUTP and OUTS, where the user's transformer connects, swing about VDD through it and so go above the supply under any signal. At maximum gain an input of -15 dBm at the fast corners takes M2's drain-source voltage beyond the 1.8 V devices' rating (a transient of the whole `vglna` from power-up with a 2.44 GHz tone between 50 ohm ports, run outside the project's benches and not recorded here), so this datasheet gives no largest safe input. The largest RF input that the project's benches simulate is given in Section 7.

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

| Coil | Q | S21 at 2.44 GHz (dB) | Range (dB) | NF (dB) | NF rise (dB) | S11, greatest (dB) |
|---|---|---|---|---|---|---|
| Lg | 7 | 24.14 | 10.50 | 3.30 | 0.93 | -12.2 |
| Lg | 10 | 24.98 | 10.41 | 2.72 | 0.85 | -11.3 |
| Lg | 15 | 25.70 | 10.33 | 2.22 | 0.79 | -9.6 |
| Ldeg | 7 | 24.97 | 10.42 | 2.72 | 0.86 | -11.4 |
| Ldeg | 10 | 24.98 | 10.41 | 2.72 | 0.85 | -11.3 |
| Ldeg | 15 | 24.99 | 10.40 | 2.72 | 0.85 | -11.2 |
| Lpri | 7 | 24.19 | 10.00 | 2.73 | 0.90 | -11.8 |
| Lpri | 10 | 24.98 | 10.41 | 2.72 | 0.85 | -11.3 |
| Lpri | 15 | 25.59 | 10.76 | 2.71 | 0.82 | -10.9 |
| Lsec | 7 | 25.07 | 10.71 | 2.72 | 0.91 | -11.3 |
| Lsec | 10 | 24.98 | 10.41 | 2.72 | 0.85 | -11.3 |
| Lsec | 15 | 24.91 | 10.17 | 2.72 | 0.81 | -11.3 |

<!-- end table coils -->

## 4. Electrical characteristics

The figures of this section come from the release run of the sign-off (`signoff run signoff/vglna.toml --release`), on the extracted core, drivers and buffer (capacitance only) with the coils as above. The five corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and -40 C, resistors and capacitors high) and ff_hot and ff_cold (1.98 V, 85 and -40 C, resistors and capacitors low). The run's verdict is SIGNOFF OPEN: every binding row of the specification is met at the five corners and under 30 mismatch samples at each, and three rows of the project's own stand unmet, each recorded as out of reach after three attempts (the phase spread at tt and at every corner, Section 5.1, and the envelope excursion of a code step, Section 5.2). The table below gives each row of the specification, with min and max over the five corners.

<!-- begin table characteristics: generated by make tables (measure/tables.py), do not edit -->

| Parameter | Unit | Min | Typ (tt) | Max | Limit |
|---|---|---|---|---|---|
| S21 at maximum gain, least over 2.40 to 2.48 GHz | dB | 22.00 | 24.53 | 27.46 | >= 9 |
| Gain range, code 0 to the minimum-gain code, 2.44 GHz | dB | 9.31 | 10.41 | 10.89 | >= 8 |
| Noise figure at maximum gain, 2.44 GHz | dB | 2.13 | 2.72 | 3.27 | <= 5 |
| Noise-figure rise, code 0 to the minimum-gain code, 2.44 GHz | dB | 0.52 | 0.85 | 1.19 | <= 1.5 |
| S11, greatest over 2.40 to 2.48 GHz and all codes | dB | -12.06 | -11.30 | -10.05 | <= -8 |
| Rollett K, least over 0.1 to 10 GHz and all codes |  | 6.82 | 10.00 | 14.65 | >= 1 |
| Smallest gain step, 2.44 GHz | dB | 0.056 | 0.067 | 0.078 | >= 0.011 |
| Supply power at maximum gain, 1.8 V and 27 C, each process corner | mW | 13.71 | 13.85 | 14.00 | <= 22 |
| Tone gain at maximum gain, 2.44 GHz, transient | dB | 22.43 | 25.03 | 27.74 | >= 9 |

<!-- end table characteristics -->

The headline gain is S21 at 2.44 GHz at code 0. The least S21 over 2.40 to 2.48 GHz is the figure that the specification's row holds, and the flatness is the greatest less the least S21 in the band at code 0. The table below gives these with the output match, the reverse isolation (the least of -|S12| over the band and all codes) and the group delay of S21, from the same run.

<!-- begin table headline: generated by make tables (measure/tables.py), do not edit -->

| Corner | S21 at 2.44 GHz, code 0 (dB) | Least S21 in band, code 0 (dB) | Flatness, code 0 (dB) | S22, greatest (dB) | Isolation, least (dB) | Group delay, code 0 / 31 (ns) | Group-delay spread (ns) |
|---|---|---|---|---|---|---|---|
| tt | 24.98 | 24.53 | 0.83 | -6.5 | 58.0 | 0.653 / 0.626 | 0.096 |
| ss_hot | 24.73 | 24.43 | 0.39 | -7.7 | 55.7 | 0.879 / 0.767 | 0.206 |
| ss_cold | 27.73 | 27.46 | 0.35 | -6.7 | 57.2 | 0.870 / 0.752 | 0.191 |
| ff_hot | 22.38 | 22.00 | 0.73 | -6.7 | 59.3 | 0.516 / 0.551 | 0.063 |
| ff_cold | 25.39 | 25.05 | 0.64 | -4.9 | 61.9 | 0.506 / 0.539 | 0.054 |

<!-- end table headline -->

![S21 of every gain code at typical](s21_codes.png)

![S11 over every code and Rollett K, typical](s11_k.png)

## 5. Gain control

### 5.1 Static gain

The table below gives S21 at 2.44 GHz for every code at every corner, and the step to the next code at typical, from the same run. The law alpha = code/2 gives a large first step and small last steps.

<!-- begin table steps: generated by make tables (measure/tables.py), do not edit -->

| Code | S21 tt (dB) | S21 ss_hot (dB) | S21 ss_cold (dB) | S21 ff_hot (dB) | S21 ff_cold (dB) | Step at tt (dB) |
|---|---|---|---|---|---|---|
|  0 | 24.98 | 24.73 | 27.73 | 22.38 | 25.39 | 2.050 |
|  1 | 22.93 | 23.10 | 25.67 | 20.37 | 23.10 | 1.420 |
|  2 | 21.51 | 21.89 | 24.27 | 18.94 | 21.55 | 1.039 |
|  3 | 20.47 | 20.99 | 23.26 | 17.87 | 20.43 | 0.798 |
|  4 | 19.67 | 20.28 | 22.50 | 17.05 | 19.58 | 0.624 |
|  5 | 19.05 | 19.73 | 21.91 | 16.40 | 18.91 | 0.517 |
|  6 | 18.53 | 19.27 | 21.42 | 15.87 | 18.37 | 0.419 |
|  7 | 18.11 | 18.89 | 21.03 | 15.43 | 17.92 | 0.381 |
|  8 | 17.73 | 18.55 | 20.67 | 15.04 | 17.53 | 0.300 |
|  9 | 17.43 | 18.28 | 20.39 | 14.73 | 17.21 | 0.271 |
| 10 | 17.16 | 18.04 | 20.14 | 14.46 | 16.93 | 0.231 |
| 11 | 16.93 | 17.83 | 19.92 | 14.22 | 16.69 | 0.224 |
| 12 | 16.71 | 17.62 | 19.71 | 14.00 | 16.47 | 0.181 |
| 13 | 16.53 | 17.45 | 19.54 | 13.82 | 16.28 | 0.179 |
| 14 | 16.35 | 17.28 | 19.36 | 13.64 | 16.11 | 0.152 |
| 15 | 16.20 | 17.14 | 19.22 | 13.49 | 15.95 | 0.161 |
| 16 | 16.03 | 16.98 | 19.06 | 13.34 | 15.80 | 0.126 |
| 17 | 15.91 | 16.86 | 18.93 | 13.22 | 15.68 | 0.129 |
| 18 | 15.78 | 16.73 | 18.80 | 13.10 | 15.56 | 0.112 |
| 19 | 15.67 | 16.62 | 18.69 | 12.99 | 15.45 | 0.120 |
| 20 | 15.55 | 16.49 | 18.56 | 12.88 | 15.34 | 0.097 |
| 21 | 15.45 | 16.39 | 18.46 | 12.79 | 15.25 | 0.108 |
| 22 | 15.34 | 16.28 | 18.35 | 12.70 | 15.15 | 0.090 |
| 23 | 15.25 | 16.18 | 18.25 | 12.61 | 15.07 | 0.126 |
| 24 | 15.13 | 16.05 | 18.12 | 12.51 | 14.96 | 0.079 |
| 25 | 15.05 | 15.96 | 18.03 | 12.43 | 14.89 | 0.088 |
| 26 | 14.96 | 15.86 | 17.93 | 12.36 | 14.82 | 0.076 |
| 27 | 14.88 | 15.78 | 17.85 | 12.29 | 14.75 | 0.095 |
| 28 | 14.79 | 15.67 | 17.74 | 12.21 | 14.67 | 0.068 |
| 29 | 14.72 | 15.59 | 17.66 | 12.15 | 14.62 | 0.082 |
| 30 | 14.64 | 15.49 | 17.56 | 12.09 | 14.55 | 0.067 |
| 31 | 14.57 | 15.41 | 17.49 | 12.03 | 14.49 |  |

<!-- end table steps -->

The specification reads the range at 2.44 GHz only. Across the band the range and the phase of S21 move, as the table below shows per corner: the range at both band edges, the spread of the phase of S21 at 2.44 GHz over the 32 codes, and the gain peaks of codes 0 and 31.

<!-- begin table band: generated by make tables (measure/tables.py), do not edit -->

| Corner | Range 2.40 GHz (dB) | Range 2.44 GHz (dB) | Range 2.48 GHz (dB) | S21 phase spread (deg) | Peak code 0 (GHz) | Peak code 31 (GHz) |
|---|---|---|---|---|---|---|
| tt | 10.52 | 10.41 | 10.30 | 7.3 | 2.619 | 2.737 |
| ss_hot | 9.69 | 9.31 | 8.83 | 15.6 | 2.480 | 2.628 |
| ss_cold | 10.59 | 10.25 | 9.79 | 12.6 | 2.477 | 2.625 |
| ff_hot | 10.42 | 10.35 | 10.30 | 13.9 | 2.792 | 2.869 |
| ff_cold | 10.96 | 10.89 | 10.84 | 14.1 | 2.804 | 2.868 |

<!-- end table band -->

The phase spread stays above the project's aims of 5 degrees at tt and 10 degrees at every corner after three recorded attempts at its compensation: 7.3 degrees at tt and 15.6 degrees at worst (ss_hot), where the tank's peak lies at the band's upper edge. A receiver's gain control that switches codes during a packet must allow for it.

![Noise figure of every gain code at each corner](nf_codes.png)

### 5.2 Code changes under a signal

The dynamic bench of the sign-off steps the code 0 to 31, 15 to 16 and 7 to 8 and back under a -50 dBm tone at 2.44 GHz, with the five pins switched together through 1 kohm with 100 ps edges, as a receiver's automatic gain control does. The table below gives, from the release run, the worst envelope excursion beyond the two codes' levels, the longest time for the envelope to settle within 0.1 dB of its final level, and the greatest skew between the gate lines that switch together, read where they cross VDD - 0.1 V.

<!-- begin table dynamic: generated by make tables (measure/tables.py), do not edit -->

| Corner | Envelope excursion, worst step (dB) | Settling to 0.1 dB (ns) | Gate-line skew at VDD - 0.1 V (ns) |
|---|---|---|---|
| tt | 0.80 | 38 | 3.1 |
| ss_hot | 1.15 | 83 | 7.1 |
| ss_cold | 1.14 | 54 | 6.4 |
| ff_hot | 0.57 | 29 | 1.5 |
| ff_cold | 0.73 | 24 | 1.1 |

<!-- end table dynamic -->

The excursion stays above the project's aim of 1 dB at the ss corners after three recorded attempts at the drivers (1.15 dB at ss_hot on the 15 to 16 step, 0.80 dB at tt). The cause is the trims' release before their units conduct. The pins of one code change should be driven together: a pin that arrives late is a code change of its own.

## 6. Supply

### 6.1 Supply current

The table below gives the supply current from VDD at every code and corner, from the bias bench of the release run (a transient from power-up, read after 450 ns). It holds the core, the drivers and the buffer. The pins' pull-downs draw their current from the pins, about 36 uA from each pin held high, which is not included.

<!-- begin table supply: generated by make tables (measure/tables.py), do not edit -->

| Code | tt (mA) | ss_hot (mA) | ss_cold (mA) | ff_hot (mA) | ff_cold (mA) |
|---|---|---|---|---|---|
|  0 | 7.693 | 7.265 | 6.938 | 8.185 | 8.023 |
|  1 | 7.733 | 7.318 | 6.980 | 8.224 | 8.058 |
|  2 | 7.754 | 7.345 | 7.001 | 8.244 | 8.077 |
|  3 | 7.768 | 7.362 | 7.015 | 8.257 | 8.089 |
|  4 | 7.778 | 7.374 | 7.025 | 8.267 | 8.098 |
|  5 | 7.785 | 7.383 | 7.033 | 8.274 | 8.104 |
|  6 | 7.791 | 7.390 | 7.039 | 8.280 | 8.110 |
|  7 | 7.796 | 7.396 | 7.044 | 8.284 | 8.114 |
|  8 | 7.800 | 7.401 | 7.048 | 8.288 | 8.118 |
|  9 | 7.803 | 7.405 | 7.052 | 8.292 | 8.121 |
| 10 | 7.806 | 7.409 | 7.055 | 8.295 | 8.124 |
| 11 | 7.809 | 7.412 | 7.057 | 8.297 | 8.126 |
| 12 | 7.811 | 7.415 | 7.060 | 8.300 | 8.128 |
| 13 | 7.814 | 7.418 | 7.062 | 8.302 | 8.130 |
| 14 | 7.816 | 7.420 | 7.064 | 8.304 | 8.132 |
| 15 | 7.817 | 7.422 | 7.066 | 8.305 | 8.134 |
| 16 | 7.819 | 7.424 | 7.068 | 8.307 | 8.135 |
| 17 | 7.821 | 7.426 | 7.069 | 8.309 | 8.137 |
| 18 | 7.822 | 7.428 | 7.071 | 8.310 | 8.138 |
| 19 | 7.823 | 7.429 | 7.072 | 8.311 | 8.139 |
| 20 | 7.825 | 7.431 | 7.073 | 8.313 | 8.140 |
| 21 | 7.826 | 7.432 | 7.074 | 8.314 | 8.142 |
| 22 | 7.827 | 7.433 | 7.076 | 8.315 | 8.143 |
| 23 | 7.828 | 7.435 | 7.077 | 8.316 | 8.144 |
| 24 | 7.829 | 7.436 | 7.078 | 8.317 | 8.144 |
| 25 | 7.830 | 7.437 | 7.079 | 8.318 | 8.145 |
| 26 | 7.831 | 7.438 | 7.080 | 8.319 | 8.146 |
| 27 | 7.832 | 7.439 | 7.080 | 8.320 | 8.147 |
| 28 | 7.833 | 7.440 | 7.081 | 8.321 | 8.148 |
| 29 | 7.833 | 7.441 | 7.082 | 8.321 | 8.148 |
| 30 | 7.834 | 7.442 | 7.083 | 8.322 | 8.149 |
| 31 | 7.835 | 7.443 | 7.084 | 8.323 | 8.150 |

<!-- end table supply -->

### 6.2 Reference current as a mode

IREF sets the bias of M1 and of the buffer's sink. The table below gives the main figures at tt with IREF at 50, 100 and 150 uA, from `make iref-modes` (the rf, tran and two-tone benches on the extracted core, drivers and buffer, recorded in `doc/iref_tt.csv`). IIP3 is read at OUTP at code 0, as in Section 7. The rows of the specification are stated at 100 uA.

<!-- begin table reference: generated by make tables (measure/tables.py), do not edit -->

| IREF (uA) | S21 at 2.44 GHz (dB) | Range (dB) | NF (dB) | NF rise (dB) | S11, greatest (dB) | Power (mW) | IIP3 at OUTP (dBm) |
|---|---|---|---|---|---|---|---|
| 50 | 21.59 | 10.76 | 3.07 | 1.13 | -12.1 | 7.23 | -13.2 |
| 100 | 24.98 | 10.41 | 2.72 | 0.85 | -11.3 | 13.85 | -11.5 |
| 150 | 26.24 | 10.16 | 2.61 | 0.81 | -10.1 | 19.99 | -10.4 |

<!-- end table reference -->

## 7. Linearity

The two-tone bench (`make twotone`, `benches/twotone.sp`) drives two tones of equal available power at 2.44 and 2.45 GHz, from -50 to -30 dBm per tone in 5 dB steps, at codes 0 and 31, on the extracted core, drivers and buffer at tt, and reads the tones and the third-order products at G, X, OUTP and RFOUT (recorded in `model/twotone_tt.csv`). IIP3 comes from a cubic fitted only over the lowest powers where the tones rise 1 dB/dB and the products 3 dB/dB, at least 20 dB above the numerical floor. The compression bench (`make compression`, `benches/compression.sp`) drives one 2.44 GHz tone at -40 dBm and from -30 to -12 dBm in 2 dB steps (recorded in `doc/compression_tt.csv`), and P1dB is the available power at which the gain has fallen 1 dB from its value at -40 dBm. Both are input powers at RFIN, per tone for IIP3. The table below gives them at OUTP, the core's output node that the specification's IIP3 row reads, and at RFOUT, the test buffer's 50 ohm output.

<!-- begin table linearity: generated by make tables (measure/tables.py), do not edit -->

| Code | Node | Small-signal gain over the source EMF (dB) | IIP3 (dBm) | Powers in the cubic fit | Input P1dB (dBm) |
|---|---|---|---|---|---|
|  0 | OUTP | 23.80 | -11.5 | 4 | -16.5 |
|  0 | RFOUT | 18.93 | -17.3 | 3 | -28.3 |
| 31 | OUTP | 13.39 | -6.0 | 5 | -13.6 |
| 31 | RFOUT | 8.55 | -9.3 | 5 | -19.2 |

<!-- end table linearity -->

At code 0 the third-order products arise in the test buffer. The follower's current into the 50 ohm port distorts its gate-source voltage, and the distorted part drives current back into the tank through its gate capacitance, so the buffer sets IIP3 at OUTP as well as at RFOUT. In a diagnostic run with RFOUT at 10 kohm instead of 50 ohm, made with the buffer's earlier 1.3 mA sink (Changes for margin, Section 11), the products at OUTP fell by 24 dB and the core alone gave about -5 dBm at OUTP at code 0, so a receiver that takes its signal from OUTP into a high-impedance stage can expect more than the OUTP figures above. At code 31 the products arise at X in the core, where 31 cascode units share M1's current. RFOUT compresses first because the follower's 3.5 mA sink bounds its swing into 50 ohm.

## 8. Noise figure against gain

The noise figure against gain below comes from the Verilog-A model of Section 9 with the cards of the typical corner, run by `make sweep` (`benches/model_sweep.sp`); the lines are the model's, one curve a value of k from 0 to 0.5, each over the 32 codes. The points are the transistors at k = 0.3, from the rf bench of the release run at tt. k = 0 leaves the secondary as a load only, which is plain current steering into the supply.

![Noise figure against gain: model curves for k from 0 to 0.5 and transistor points](nf_gain.png)

## 9. Model

`model/vglna.va` is the amplifier's small-signal equivalent circuit in Verilog-A, compiled with OpenVAF. It holds the input series loop with the bias feed and M1's Cgd to X, node X with the cascodes' conductance and the split alpha/(1 + alpha) into OUTS, the reverse path from the drains into X, the transformer with its signed k, the phase network on OUTS, the admittance of the core and buffer at the two drains, the buffer's gain and output impedance, and the noise of M1, of the cascodes on each side of the split, of the coils, of the resistors and of the buffer. M1's drain noise and the cascodes' channel noise take one coefficient each per corner, so the partition noise and its cancelling follow alpha and k. The model is for AC and noise analyses only.

The model bench of the sign-off (`measure/model.py`) fits one card per gain code at each corner from four block testbenches at that corner (the coils, the input stage with its coils and drains driven in turn, the drains' impedance matrix of the extracted core with the buffer attached, and the buffer), and runs the model beside the whole amplifier at codes 0 and 31. The buffer's testbench takes its reference voltage from the bias block's netlist, since the core's sub-blocks have no layout of their own; every comparison with the amplifier runs on the extracted core, drivers and buffer. At tt it also runs the amplifier with its coils at k = 0.15 and 0.45 beside cards with only k changed. The table below gives the model's agreement at each corner from the release run.

<!-- begin table model: generated by make tables (measure/tables.py), do not edit -->

| Corner | Greatest S21 error (dB) | At 2.40 GHz (dB) | At 2.48 GHz (dB) | Tank peak error (%) | Tank Q error (%) | k_fit | Range, amplifier / model (dB) | NF rise, amplifier / model (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.165 | -0.165 | -0.163 | -0.000 | -0.06 | 0.305 | 10.41 / 10.37 | 0.85 / 0.92 |
| ss_hot | 0.115 | -0.115 | -0.060 | +0.001 | +0.05 | 0.304 | 9.31 / 9.35 | 0.84 / 1.04 |
| ss_cold | 0.128 | -0.128 | -0.074 | +0.005 | +0.05 | 0.305 | 10.25 / 10.27 | 0.52 / 0.71 |
| ff_hot | 0.195 | -0.184 | -0.195 | +0.012 | -0.25 | 0.305 | 10.35 / 10.27 | 1.19 / 1.20 |
| ff_cold | 0.205 | -0.195 | -0.205 | +0.012 | -0.25 | 0.304 | 10.89 / 10.80 | 0.72 / 0.74 |

<!-- end table model -->

In the same run the model's reflection at RFIN lies within 0.0047 of the amplifier's at codes 0 and 31 over the band at every corner (the project's row model_s11, at most 0.02), so its S11 agrees with the transistors. At tt, with the coils of both at k = 0.15 and at k = 0.45, the model's S21 lies within 0.33 dB and its noise figure within 0.21 dB of the amplifier's at codes 0 and 31 over the band (rows model_k_law_s21 and model_k_law_nf, at most 0.5 and 0.3 dB).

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
