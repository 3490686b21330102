# lumen-band dual-band LNA

lumen-band is a low-noise amplifier for the 3.4 to 3.8 GHz LTE band of a small-cell
receiver, designed at transistor level on IHP SG13G2. An npn13G2 cascode with inductive
emitter degeneration drives a parallel LC tank, and a switched cap_cmim bank in the tank
moves its resonance between the low band (3.4 to 3.6 GHz) and the high band (3.6 to
3.8 GHz). The shunt feedback resistor runs from OUT to IN, two nodes that carry neither
ripple nor DC, so the supply rejection depends on the bias alone. The bias is a delta-VBE
reference whose PTAT current keeps gm of the input device constant, followed by a cascoded
PMOS copy, a diode-connected mirror reference and an rppd and cap_cmim filter.

The core (both biases, the HBTs, the switch bank and the decoupling) is drawn in KLayout from
the kit's PCells, checked in KLayout and Magic with netgen for LVS, and every row is simulated
on Magic's capacitance extraction. The coils stay outside the core as lumped models.

```
 RFIN --Lb 2.85n-+ IN                                        VDD
                 |                                            |
                 +--||Cin--+-- Q1 base      TANK --Ld 2.0n----+
                 |         |                  |               |
                 |    base_bias     Q1 --- Q2 +-- tank_bank   |
                 |    (delta-VBE,   |      |      (BAND)      |
                 |     Qr mirror,  EMIT  CASC                 |
                 |     filter)      |      |                  |
                 |                 Le   cascode_bias --CGND   |
                 |                0.2n     (two-pole filter)  |
                 |                                  ||Cs      |
                 +---RF 6.5 kohm (rppd)--------------+ OUT -- RFOUT
                                                     |
                                                    Lsh 4.0n
 VDD -- rail_filter (rsil + MOS gate) --> VDDB: base_bias, cascode_bias
```

| Port | Use |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, 50 ohm |
| BAND | band select, static at supply level; low or open selects the low band |
| VDD | supply, 2.0 to 2.4 V |
| VSS | ground |

The coils are lumped models with Q = 10 at 3.6 GHz and a stated self-resonance
(lna/coil.spice). The emitter coil Le of 0.2 nH carries all the degeneration that stability
needs. lna/lna.spice adds a Q1 emitter return of 0 to 0.1 nH (0.05 nH in every bench but the
stability bench, which runs both ends) and 0.1 nH for the Q2 base-decoupling return (CGND),
neither of which a capacitance extraction can see.

## Results

The extracted figures are from one `signoff run signoff/lna.toml` of commit 6f5c990, on
Magic's extraction of the drawn core. The CI run of commit 8dd3bee, with the same netlists
and layout, gives the same figures. The schematic figures are from `signoff sim
signoff/lna.toml BENCHES --schematic` of the same commit. Each row holds at tt, ss_cold and
ff_hot, at -40, 27 and 100 C where the row asks for temperatures. The worst column names the
corner of the extracted figure.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst | Bench |
|---|---|---|---|---|---|
| function_tt, transient gain | at least 13 dB | 18.78 dB | 18.27 dB | | tran |
| function | at least 13 dB | 18.78 dB | 18.27 dB | 16.60 dB (ss_cold) | tran |
| s21 | at least 13 dB | 18.35 dB | 17.79 dB | 15.55 dB (ss_cold, 100 C) | sparam |
| s11 | at most -8 dB | -16.49 dB | -19.72 dB | -15.58 dB (ff_hot, -40 C) | sparam |
| k_factor | at least 1 | 2.81 | 3.07 | 2.15 (ff_hot, -40 C) | sparam |
| b1 | at least 0 | 0.324 | 0.274 | 0.242 (ff_hot, -40 C) | sparam |
| noise_figure, -40 to 70 C | at most 3 dB | 1.55 dB | 1.66 dB | 2.21 dB (ss_cold, 70 C) | noise |
| noise_figure_hot, 100 C | at most 3.5 dB | | | 2.39 dB (ss_cold) | noise |
| supply_rejection | at least 30 dB | 40.7 dB | 35.7 dB | 30.6 dB (ff_hot, -40 C, 10 MHz) | psrr |
| vce_max | at most 1.4 V | 1.225 V | 1.226 V | 1.330 V (ff_hot, -40 C) | bias |
| vce_min, 2.0 V, -40 C | at least 0.5 V | | | 0.736 V (ss_cold) | bias |
| startup, Ic1 20 us after the ramp | at least 2.5 mA | 5.09 mA | 5.09 mA | 3.59 mA (ss_cold) | bias |
| supply_power | at most 25 mW | 12.69 mW | 12.69 mW | | bias |
| s21_mismatch, 20 samples | at least 13 dB | 18.05 dB | 17.25 dB | | sparam |
| s11_mismatch, 20 samples | at most -8 dB | -15.90 dB | -17.51 dB | | sparam |
| iip3_3p5, iip3_3p7 (model) | at least -10 dBm | | | open, the model is not built | model |
| model_gain_3p5, model_gain_3p7 | at most 0.5 dB | | | open, the model is not built | model |
| noise_figure_stretch | at most 2 dB | 1.55 dB | 1.66 dB | | noise |
| flatness_stretch | at most 1 dB | 0.88 dB | 1.01 dB (missed) | | sparam |

The project adds rows of its own. They run in the same configuration.

| Row | Limit | Schematic, worst | Extracted, worst | Bench |
|---|---|---|---|---|
| k_factor_return, Q1 emitter return 0 and 0.1 nH | at least 1 | 1.55 | 1.73 (ff_hot, -40 C, no return) | stability |
| b1_return | at least 0 | 0.278 | 0.242 (ff_hot, -40 C) | stability |
| vce_max_slow_hot, ss at 2.4 V and 100 C | at most 1.4 V | 1.320 V | 1.320 V | bias |
| vce_peak, both ramps, ss and ff at 2.4 V | at most 1.6 V | 2.22 V | 2.28 V (ff_hot, -40 C), open | bias |
| startup_mismatch, 20 samples | at least 2.5 mA | 4.67 mA | 4.33 mA | bias |
| vce_max_mismatch, 2.4 V and 100 C | at most 1.4 V | 1.315 V | 1.317 V | bias |
| vce_min_mismatch, 2.0 V and -40 C | at least 0.5 V | 0.705 V | 0.668 V | bias |
| supply_rejection_mismatch, 20 samples | at least 30 dB | 40.2 dB | 35.4 dB | psrr |
| s22_stretch (printed only) | at most -10 dB | -5.75 dB | -5.42 dB (ss_cold, -40 C) | sparam |

S12 is -42 dB or lower in both bands at every corner. The S22 stretch goal is not met. The
supply rejection has 0.6 dB of margin on the extraction at ff_hot and -40 C, where the
schematic gives 38.3 dB: the drawn wiring couples the bias rail into the mirror and the Q1
base above 10 MHz.

`vce_peak` is open. Q1, Q2 and the cascode-bias diode stay at 1.50 V or less over both
supply ramps, but the delta-VBE core and the cascode-gate copy of the base bias sit at the
rail at near-zero current until the reference starts, about 2.2 V in the fast ramp at
2.4 V. doc/failures.rst records the four fixes tried and why each was taken back.

The tran bench runs two copies of the LNA. The low-band copy leaves BAND open, and its gain
shows that the weak pull-down selects the low band. The high-band copy drives BAND to the
supply through 1 kohm.

## The drawn core

`signoff run signoff/lna_core.toml` judges the same layout on its own: the kit's KLayout DRC
with the recommended rules, the netgen LVS match, the extraction, and the locked row
core_s21, the extracted core with the lumped coils of lna.spice. It gives SIGNOFF PASS, with
core_s21 at 15.55 dB at worst (ss_cold, 100 C). A planted layout fault (the cascode-base
decoupling strapped to VSS instead of CGND, tests/faults) is caught by LVS.

| Figure | Value |
|---|---|
| Core area, signoff's LVS figure | 335,465 um2 (about 516 by 650 um) |
| MIM area | 37,155 um2, 21 % of the kit's MIM.gR of 174,800 um2 for a whole chip |
| Extracted wiring capacitance | 16.5 pF |

Bias decoupling is hv NMOS gate capacitance: the two-pole filter of the cascode base
(95,400 um2 of gate) and the rail filter. MIM stays on the RF nodes, the supply decoupling
and the base-bias filter. The Q1 and Qr units share one row in one orientation, the
delta-VBE pair is a common-centroid grid of eight units around one, R_f and 10 R_f are
interleaved strips of one width, and the PMOS mirror fingers are interdigitated.

`make magic-drc` runs Magic's drc(full) with the kit's tech on the flattened core. It finds
errors of three rules, all inside the kit's own npn13G2 and cmim PCells: CntB.b, LU.d and
MIM.e. The kit's KLayout deck passes the same cells. Each stands in signoff/pending, and the
target fails on any other rule.

![Drawn core](doc/plots/lna_core_layout.png)

## Setup and use

The design needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, KLayout with the kit's
PCells, Magic and netgen, Python 3 with NumPy, GNU make and `signoff`, the project's
sign-off tool. `.ci/run` installs what a Debian machine lacks and runs the whole job.

```
make test        # unit tests of the measurement code and the Magic DRC check
make layout      # build/gds/lna_core.gds from the scripts in layout/
make magic-drc   # Magic's drc(full) on the drawn core
make sim         # signoff run signoff/lna.toml, every bench at every corner
signoff run signoff/lna_core.toml   # DRC, LVS, extraction and core_s21 of the drawn core
```

Only a last line of SIGNOFF PASS from `signoff` is a sign-off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN at best.

## Characterisation outside CI

These make targets write their results into characterise/, each file naming its generator.
They run on the schematic.

| Target | What it runs | Result |
|---|---|---|
| `make npn-sweep` | gm/Ic, beta and fT of one npn13G2 Nx=5 unit against Ic, and the fit of the cascode noise equation and of Le from omega_T | Q1 at 5 mA: gm 137.9 mS, beta 777, fT 178 GHz (42.0 GHz with a 0.4 pF Cex), Rb + rE 7.28 ohm, cascode-equation NF 0.70 dB. Not rerun since Cex went to 0.5 pF |
| `make iip3` | two -30 dBm tones 1 MHz apart at 3.5 and 3.7 GHz, power-up transient, tt | -6.39 dBm low band, -5.34 dBm high band |
| `make inductance-sweep` | K and B1 against the Q1 emitter return alone, 0 to 0.5 nH, ff_hot at -40 C | K 1.64 at no return, 2.42 at 0.1 nH, B1 0.24 or more |
| `make feedback-sweep` | K and mu from 0.1 to 6 GHz against the OUT-to-IN resistor, 1.12 to 8 kohm, tt | K passes 1 near 2.56 kohm (low) and 2.67 kohm (high), the design uses 6.5 kohm (K 2.81) |
| `make blocks` | block decks of both biases at tt: power-up, supply tones and the AC loop gain of each local loop | Ic1 5.15 mA, base-bias path 41.4 to 56.3 dB from 1 to 100 MHz, reference loop -9.3 dB, Qr loop 101 degrees of margin, cascode-bias loop 108 degrees, supply to CASC 0.026 at 1 MHz |
| `make crossings` | bias, psrr, sparam and stability benches at eight crossings of process, passives, supply and temperature | every row holds but vce_peak and, at slow transistors with fast passives and 100 C, the sparam and stability rows, whose operating point fails (listed); lowest VCE at slow, hot, 2.0 V is 0.564 V |
| `make layout-plot` | picture of the drawn core | doc/plots/lna_core_layout.png |

## Documents

* doc/design_review.rst holds the review of the plan, each finding with its fix and the run
  that covers it.
* doc/failures.rst holds a note for each design failure met, with its cause and fix.
