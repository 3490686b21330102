# lumen-band dual-band LNA

lumen-band is a low-noise amplifier for the 3.4 to 3.8 GHz LTE band of a small-cell
receiver, designed at transistor level on IHP SG13G2. An npn13G2 cascode with inductive
emitter degeneration drives a parallel LC tank, and a switched cap_cmim bank in the tank
moves its resonance between the low band (3.4 to 3.6 GHz) and the high band (3.6 to
3.8 GHz). The shunt feedback resistor runs from OUT to IN, two nodes that carry neither
ripple nor DC, so the supply rejection depends on the bias alone. The bias is a delta-VBE
reference whose PTAT current keeps gm of the input device constant, followed by a cascoded
PMOS copy, a diode-connected mirror reference and an rppd and cap_cmim filter.

This first circuit is simulated from its schematic netlists. The core is not drawn yet.

```
 RFIN --Lb 3.0n--+ IN                                        VDD
                 |                                            |
                 +--||Cin--+-- Q1 base      TANK --Ld 2.0n----+
                 |         |                  |               |
                 |    base_bias     Q1 --- Q2 +-- tank_bank   |
                 |    (delta-VBE,   |      |      (BAND)      |
                 |     Qr mirror,  EMIT  CASC                 |
                 |     filter)      |      |                  |
                 |                 Le   cascode_bias --CGND   |
                 |                0.15n    (own decoupling)   |
                 |                                  ||Cs      |
                 +---RF 5 kohm (rppd)----------------+ OUT -- RFOUT
                                                     |
                                                    Lsh 5.0n
 VDD -- rail_filter (rsil + cmim) --> VDDB: base_bias, cascode_bias
```

| Port | Use |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, 50 ohm |
| BAND | band select, static at supply level; low or open selects the low band |
| VDD | supply, 2.0 to 2.4 V |
| VSS | ground |

The coils are lumped models with Q = 10 at 3.6 GHz and a stated self-resonance
(lna/coil.spice), outside the core. lna/lna.spice also holds 0.1 nH estimates for the Q1
emitter ground and the Q2 base-decoupling return (CGND).

## Results at typical

Every figure below is from the schematic at tt, 2.2 V, from one `signoff run
signoff/lna.toml` of the committed design. The bench that gives it is named in the last
column. The same run holds every row at the ss_cold and ff_hot corners and across
temperature. The IIP3 figures are from `make iip3`, outside CI.

| Row | Limit | tt figure | Bench |
|---|---|---|---|
| function_tt, transient gain | at least 13 dB | 19.48 dB (low band 19.48, high band 19.83) | tran |
| s21, lowest in band, 27 C | at least 13 dB | 19.02 dB | sparam |
| s11, highest in band, 27 C | at most -8 dB | -14.00 dB | sparam |
| k_factor, 0.1 to 20 GHz, 27 C | at least 1 | 1.634 | sparam |
| b1, 0.1 to 20 GHz, 27 C | at least 0 | 0.238 | sparam |
| noise_figure, 27 C | at most 3 dB | 1.52 dB | noise |
| noise_figure_hot, 100 C | at most 3.5 dB | 1.88 dB | noise |
| supply_rejection, 1 to 100 MHz, 27 C | at least 30 dB | 39.1 dB | psrr |
| vce_max, 27 C | at most 1.4 V | 1.157 V | bias |
| vce_min, 2.0 V, -40 C | at least 0.5 V | 0.677 V | bias |
| startup, Ic1 20 us after the ramp | at least 2.5 mA | 5.12 mA | bias |
| supply_power | at most 25 mW | 12.83 mW | bias |
| s21_mismatch, 40 samples | at least 13 dB | 18.55 dB | sparam |
| s11_mismatch, 40 samples | at most -8 dB | -13.62 dB | sparam |
| noise_figure_stretch | at most 2 dB | 1.52 dB | noise |
| flatness_stretch | at most 1 dB | 0.59 dB | sparam |
| iip3_3p5, transistor two-tone | at least -10 dBm | -7.24 dBm | `make iip3` |
| iip3_3p7, transistor two-tone | at least -10 dBm | -6.50 dBm | `make iip3` |

The worst corners of the same run are S21 17.28 dB (ss_cold, 100 C), S11 -9.92 dB and K
1.084 (ff_hot, -40 C), NF 1.95 dB (ss_cold, 70 C) and supply rejection 33.8 dB (ff_hot,
-40 C, at 1 MHz). The specification's IIP3 and model-agreement rows are judged on the
Python model, which is not built yet, so they stay open in signoff/pending with the
transistor figures above as the figures to meet.

The tran bench runs two copies of the LNA. The low-band copy leaves BAND open, and its
19.48 dB at 3.5 GHz shows that the weak pull-down selects the low band. The high-band copy
drives BAND to the supply through 1 kohm.

## Setup and use

The design needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy,
GNU make and `signoff`, the project's sign-off tool. `.ci/run` installs what a Debian
machine lacks and runs the whole job.

```
make sim     # signoff run signoff/lna.toml, every bench at every corner
make test    # unit tests of the measurement code
```

Only a last line of SIGNOFF PASS from `signoff` is a sign-off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN at best.

## Characterisation outside CI

These make targets write their results into characterise/, each file naming its generator.

| Target | What it runs | Result |
|---|---|---|
| `make npn-sweep` | gm/Ic, beta and fT of one npn13G2 Nx=5 unit against Ic, and the fit of the cascode noise equation and of Le from omega_T | Q1 at 5 mA: gm 137.9 mS, beta 777, fT 178 GHz (42.0 GHz with the 0.4 pF Cex), Rb + rE 7.28 ohm, cascode-equation NF 0.70 dB and Le 162 pH with Cex (the design uses 0.15 nH plus the 0.1 nH return) |
| `make iip3` | two -30 dBm tones 1 MHz apart at 3.5 and 3.7 GHz, power-up transient | -7.24 dBm low band, -6.50 dBm high band |
| `make inductance-sweep` | K and B1 with the Q1 emitter and Q2 base return estimates swept from 0 to 0.5 nH | K min 0.97 and 0.91 near 3 GHz at 0 nH, 1.35 at 0.05 nH, 1.71 at the 0.1 nH design value, 3.37 at 0.5 nH |
| `make feedback-sweep` | K and mu from 0.1 to 6 GHz against the OUT-to-IN resistor, 1.12 to 8 kohm | K passes 1 near 3.15 kohm (low) and 3.30 kohm (high), the design uses 5 kohm |
| `make blocks` | base-bias block deck at tt (power-up, supply tones) and the AC loop gain of its two local loops | Ic1 5.13 mA, supply rejection of the base-bias path 40.6 to 58.7 dB from 1 to 100 MHz, reference loop at most -9.1 dB, Qr loop crossover 12 GHz with 97 degrees of margin |

Note that the inductance sweep treats the two return estimates as part of the emitter
degeneration. With no return inductance at all K falls below 1 near 3 GHz, so the drawn
core must keep at least about 0.05 nH in the Q1 emitter return, or the stability must be
rerun on the extracted core.

## Documents

* doc/design_review.rst holds the review of the plan, each finding with its fix and the run
  that covers it.
* doc/failures.rst holds a note for each design failure met, with its cause and fix.
