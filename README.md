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
 RFIN --Lb 2.85n-+ IN                      VDD --rsil 10 ohm--+ VTANK --24 pF-- VSS
                 |                                            |
                 +--||Cin--+-- Q1 base                       Ld 2.0n
                 |         |                                  |
                 |    base_bias     Q1 --- Q2 ----------------+ TANK -- tank_bank (BAND,
                 |    (delta-VBE,   |      |                  |         supply from VTANK)
                 |     Qr mirror,  EMIT  CASC                 = Cs
                 |     filter)      |      |                  |
                 |                 Le   cascode_bias --CGND   |
                 |                0.2n     (two-pole filter)  |
                 +---RF 6.5 kohm (rppd)-----------------------+ OUT -- RFOUT
                                                              |
                                                             Lsh 2.2n
 VDD -- rail_filter (rsil + MOS gate) --> VDDB: base_bias, cascode_bias
```

| Port | Use |
|---|---|
| RFIN | RF input, 50 ohm |
| RFOUT | RF output, 50 ohm |
| BAND | band select, static at supply level; low or open selects the low band |
| VDD | supply, 2.0 to 2.4 V |
| VSS | ground, on the RF ports' own ground with no series inductance (see the datasheet's operating conditions) |

The coils are lumped models with Q = 10 at 3.6 GHz and a stated self-resonance
(lna/coil.spice). The emitter coil Le of 0.2 nH carries all the degeneration that stability
needs. lna/lna.spice adds a Q1 emitter return of 0 to 0.1 nH (0.05 nH in every bench but the
stability bench, which runs both ends) and 0.1 nH for the Q2 base-decoupling return (CGND),
neither of which a capacitance extraction can see.

Ld's cold end returns to VTANK, the tank's own supply inside the core, which carries 24 pF
of decoupling and is fed from VDD through 10 ohm. The tank's return therefore does not
depend on how the die's supply is fed. The S-parameter, stability and noise benches feed
the supply through 0.5 ohm and 0.03, 0.1, 0.3 or 1 nH of series inductance and take the worst, and
`make supply-sweep` records 0.01 to 3 nH at tt, ss_cold and ff_hot
(characterise/supply_sweep.txt).

## Results

The figures are from the CI run of commit 64fe760 (`.ci/run` on a clean clone, which runs
`signoff run signoff/lna.toml` on Magic's extraction of the drawn core), and the model
figures come from the model bench of the same run. Each row holds at tt, ss_cold and
ff_hot, at -40, 27 and 100 C where the row asks for temperatures. The S-parameter,
stability and noise rows are the worst over supply leads of 0.03, 0.1, 0.3 and 1 nH. The
worst column names the corner of the figure.

| Row | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| function_tt, transient gain | at least 13 dB | 18.81 dB | | tran |
| function | at least 13 dB | 18.81 dB | 17.45 dB (ss_cold) | tran |
| s21 | at least 13 dB | 18.44 dB | 15.97 dB (ss_cold, 100 C) | sparam |
| s11 | at most -8 dB | -16.16 dB | -12.24 dB (ff_hot, -40 C) | sparam |
| k_factor | at least 1 | 4.24 | 2.96 (ff_hot, -40 C) | sparam |
| b1 | at least 0 | 0.324 | 0.263 (ff_hot, -40 C) | sparam |
| noise_figure, -40 to 70 C | at most 3 dB | 1.66 dB | 2.20 dB (ss_cold, 70 C) | noise |
| noise_figure_hot, 100 C | at most 3.5 dB | 2.04 dB | 2.39 dB (ss_cold) | noise |
| supply_rejection | at least 30 dB | 37.2 dB | 35.0 dB (ff_hot, -40 C, 1 MHz) | psrr |
| vce_max | at most 1.4 V | 1.175 V | 1.330 V (ff_hot, -40 C) | bias |
| vce_min, 2.0 V, -40 C | at least 0.5 V | | 0.736 V (ss_cold) | bias |
| startup, Ic1 20 us after the ramp | at least 2.5 mA | 5.09 mA | 3.59 mA (ss_cold) | bias |
| supply_power | at most 25 mW | 12.69 mW | | bias |
| s21_mismatch, 20 samples | at least 13 dB | | 18.02 dB | sparam |
| s11_mismatch, 20 samples | at most -8 dB | | -15.11 dB | sparam |
| iip3_3p5, model, 3.5 GHz | at least -10 dBm | -6.39 dBm | -8.04 dBm (ss_cold) | model |
| iip3_3p7, model, 3.7 GHz | at least -10 dBm | -5.73 dBm | -7.42 dBm (ss_cold) | model |
| model_gain_3p5, model against transistor S21 | at most 0.5 dB | 0.044 dB | 0.044 dB (tt) | model |
| model_gain_3p7 | at most 0.5 dB | 0.068 dB | 0.068 dB (tt) | model |
| noise_figure_stretch | at most 2 dB | 1.66 dB | | noise |
| flatness_stretch | at most 1 dB | 0.28 dB | | sparam |
| pd_current, wake_up, function_wake | | | not built | wake, tran |

The project adds rows of its own. They run in the same configuration.

| Row | Limit | Worst | Bench |
|---|---|---|---|
| s21_peak_low, BAND low, tt | 3.4 to 3.6 GHz | 3.507 GHz | sparam |
| s21_peak_high, BAND high, tt | 3.6 to 3.8 GHz | 3.717 GHz | sparam |
| k_factor_return, Q1 emitter return 0 and 0.1 nH | at least 1 | 2.47 (ff_hot, -40 C, no return) | stability |
| b1_return | at least 0 | 0.263 (ff_hot, -40 C) | stability |
| vce_max_slow_hot, ss at 2.4 V and 100 C | at most 1.4 V | 1.278 V | bias |
| vce_peak, 10 us and 1 ms ramps, ss and ff at 2.4 V | at most 1.6 V | 2.28 V (ff_hot, -40 C), open | bias |
| startup_mismatch, 20 samples | at least 2.5 mA | 4.64 mA | bias |
| vce_max_mismatch, 2.4 V and 100 C | at most 1.4 V | 1.248 V | bias |
| vce_min_mismatch, 2.0 V and -40 C | at least 0.5 V | 0.726 V | bias |
| supply_rejection_mismatch, 20 samples | at least 30 dB | 36.9 dB | psrr |
| model_peak_low, model against transistor S21 peak | at most 0.3 % | 0.044 % (ff_hot) | model |
| model_peak_high | at most 0.3 % | 0.011 % (tt) | model |
| s22_stretch (printed only) | at most -10 dB | -5.80 dB (ff_hot, -40 C); -12.16 dB at tt | sparam |

The tank and the output match are centred on the extraction, whose wiring lowers both
peaks by about 60 MHz against the schematic. At tt S22 is -12.2 dB or lower in both bands
at every supply lead. At the cap corners the tank moves by about 5 %, so S22 reaches
-8.0 dB at ss_cold and -5.8 dB at ff_hot, and the S22 stretch goal is met at tt only. S12
is -38.0 dB or lower in both bands at every corner and lead. The supply rejection has
5.0 dB of margin on the extraction, the same figure as before the tank got its own supply.

![S21, S11 and S22 of both band states at tt, ss_cold and ff_hot](doc/plots/lna_sparam.png)

The curves are from `make plots` on the extracted core of commit e70045b with the 1 nH
supply lead; the datasheet adds the noise figure, the supply rejection and the curves
against the supply lead.

In release mode signoff fails a row that gives no figure, and the three power-down rows
have no bench yet, so a release run gives SIGNOFF FAIL. Each of them stands in
signoff/pending.

`vce_peak` is open. Over the 10 us and 1 ms supply ramps, Q1, Q2 and the cascode-bias diode
stay at 1.50 V or less, but the delta-VBE core and the cascode-gate copy of the base bias
sit at the rail at near-zero current until the reference starts, about 2.2 V in the 10 us
ramp at 2.4 V. A 1 us ramp, or a supply that drops out and returns with 1 us edges, takes Q2
above 1.6 V too, because the cascode base lags the supply by about 2.5 us. The design
failure notes and the four attempt records, which the row names as out of reach, give the
fixes tried and why each was taken back. The CI run of commit 64fe760 gave SIGNOFF OPEN for
signoff/lna.toml, with this row and the power-down rows open, and SIGNOFF PASS for
signoff/lna_core.toml. It took 3614 s on a clean clone, over the 30-minute aim (see
signoff/pending).

The tran bench runs two copies of the LNA. The low-band copy leaves BAND open, and its gain
shows that the weak pull-down selects the low band. The high-band copy drives BAND to the
supply through 1 kohm.

## The model

model/ is a small-signal model of the whole LNA in Python. It writes the nodal equations of
the cascode at one frequency and solves them: Q1 and Q2 as hybrid-pi transistors (gm, Cpi,
Cmu, rb, rE, beta, with the collector and substrate parts), the input network (Lb, Cin,
Cex), the emitter coil and its return, the feedback resistor as a pi section, the tank (Ld
and the bank in its band state) and the output match (Cs, Lsh). Ld ends at VTANK, which
carries the tank decoupling and is fed from VDD through the 10 ohm tank feed, and VDD holds
the rail filter and the bench's supply lead. The model runs each lead of the grid, 0.03,
0.1, 0.3 and 1 nH with 0.5 ohm, and prints the worst. From
that one network it gives

* the gain, S21 = 2 Vout/Vs into 50 ohm;
* the noise figure, from every noise current at the output (the source at 290 K, the coil
  losses, the feedback and bias-feed resistors, the bank, rb and rE, base and collector
  shot noise of both HBTs), which is the cascode noise equation with every term kept;
* IIP3, from the power series of the Q1 collector current, base current and diffusion
  charge, carried through the network at f1, f2, f1 - f2 and 2 f1, so that the input
  network's voltage gain, the degeneration, the feedback and the bias network's impedance
  at the 1 MHz difference frequency all enter;
* supply rejection as the psrr bench defines it, (dV/V)/(dIe/Ie), from three paths: the
  ripple reaching BIAS through the reference and mirror, CASC through the cascode-base bias,
  and TANK, each times the emitter current that it moves.

`python3 -m model.bench` is the command bench `model` of signoff/lna.toml, so its
parameters come from the netlist that signoff simulates at the same corner, the extracted
core. It runs a 10 us supply ramp of the whole LNA and reads the settled node voltages and
the currents in Le and Ld. It then simulates the Q1 and Q2 devices of the netlist at those
voltages: their operating point gives gm, gpi, go, rb and the currents, the model card gives
rE, the collector resistance and tF at each device's own temperature, and an AC run at the
band centre gives Cpi and Cmu by fitting the hybrid-pi's Im Y11 and Im Y12. Q2's output
capacitance comes from its operating point, and Ccs is the rest of it. It stops when the devices' currents
differ from the coil currents by more than 2 %. Each passive of the signal path (Cin, Cex,
Cs, Rfb, the Q2 base stopper, the bias feed), the tank decoupling, the tank feed and the
rail filter are simulated alone at the band centre, in each band state. The tank bank is
measured as an n-port between TANK, VTANK and its own inner nets, which become nodes of
the model, so that the losses of the snubber and the on-switch follow the frequency. A current injected at 1 MHz into
BIAS, brought out as a port in a copy of the netlist, gives the bias network's admittance
once the model's own branches are taken away. An AC run with the supply as the source gives
the ripple at BIAS, CASC and TANK, and a transistor S21 from 3.0 to 4.2 GHz in both band
states at every lead closes the bench, for the gain at the band centres and the peaks. Every AC deck checks that its operating point is the ramp's
within 5 mV, because ngspice quietly falls back to a transient when an operating point
fails. The parameters go to model_parameters.json in the run folder and are read back
through the checking reader before the model runs. Nothing is shared with the other benches.

The model bench of the CI run of commit 64fe760 (extracted core) gives, at the 1 nH lead:

| Corner | Gain, model / transistor S21, 3.5 GHz | 3.7 GHz | S21 peak error, low / high | IIP3, model, 3.5 / 3.7 GHz | NF, model, 3.5 / 3.7 GHz | Supply rejection, model |
|---|---|---|---|---|---|---|
| tt | 18.90 / 18.86 dB | 19.28 / 19.22 dB | 0.033 / 0.011 % | -6.39 / -5.73 dBm | 1.46 / 1.50 dB | 38.7 dB |
| ss_cold | 17.54 / 17.50 dB | 18.03 / 17.97 dB | 0.025 / 0.009 % | -8.04 / -7.41 dBm | 1.24 / 1.30 dB | 36.3 dB |
| ff_hot | 19.04 / 19.01 dB | 19.49 / 19.43 dB | 0.043 / 0.009 % | -4.52 / -3.80 dBm | 1.66 / 1.69 dB | 40.2 dB |

The model's noise figure reads 0.06 to 0.19 dB low against the noise bench at the band
centres (datasheet, model and transistors), and its supply rejection 0.6 to 2.0 dB high
against the psrr bench of the same run (37.2, 35.7 and 38.2 dB at tt, ss_cold and ff_hot,
each at its own temperature).
The transistor two-tone run (`make iip3`, 1 MHz spacing) was last run on the extracted core
of commit ec8e443, before the tank and output match were resized, and gave -5.88 / -5.00 dBm
at tt, -7.73 / -7.07 dBm at ss_cold and -3.94 / -2.40 dBm at ff_hot, within 0.6 dB of the
model bench of that core. The datasheet has the comparison in full.

Two planted circuit faults in signoff/lna.toml check that the rows can fail. In
`cex_unit_slip` Cex is typed as 1.8 um squares for 18 um; the layout is rebuilt from the
netlists, and the model's IIP3 at 3.5 GHz falls to -13.80 dBm at ss_cold, which fails
iip3_3p5. In `emitter_coil_decimal` Le is typed as 2n for 0.2n in lna.spice, and the
transient gain at tt falls to 6.76 dB, which fails function_tt. Both were caught in the
CI run of commit 64fe760. The planted layout fault of signoff/lna_core.toml is caught by LVS.

## The drawn core

`signoff run signoff/lna_core.toml` judges the same layout on its own: the kit's KLayout
DRC with the recommended rules, the netgen LVS match, the extraction, and the locked row
core_s21, the extracted core with the lumped coils of lna.spice over the supply-lead grid.
In the CI run of commit 64fe760 it gives SIGNOFF PASS, with core_s21 at 15.97 dB at worst
(ss_cold, 100 C). A planted layout fault (the cascode-base
decoupling strapped to VSS instead of CGND, tests/faults) is caught by LVS.

| Figure | Value |
|---|---|
| Core area, signoff's LVS figure | 335,465 um2 (about 516 by 650 um) |
| MIM area, KLayout's merged area of the MIM layer | 37,011 um2, 21 % of the kit's MIM.gR of 174,800 um2 for a whole chip |
| Extracted wiring capacitance, signoff's extraction figure | 16.5 pF |

Bias decoupling is hv NMOS gate capacitance: the two-pole filter of the cascode base
(95,400 um2 of gate) and the rail filter. MIM stays on the RF nodes, the tank decoupling
and the base-bias filter. The Q1 and Qr units share one row in one orientation, the
delta-VBE pair is a common-centroid grid of eight units around one, R_f and 10 R_f are
interleaved strips of one width, and the PMOS mirror fingers are interdigitated.

`make magic-drc` runs Magic's drc(full) with the kit's tech on the flattened core. It finds
errors of three rules, all inside the kit's own npn13G2 and cmim PCells: CntB.b, LU.d and
MIM.e. The kit's KLayout deck passes the same cells. Each stands in signoff/pending, and the
target fails on any other rule.

`make rule-check` measures two of the kit's rules with scripts of our own on the flattened
core (layout/rule_lu_b.py and layout/rule_wide_metal.py, KLayout Python). LU.b asks that
every part of an N+ area outside a well lie within 20 um of a substrate tie; the
wide-metal rules ask 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to
Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and
5 um beside TopMetal2 wider than 5 um over a run above 50 um. Both find no violation on the
core. The scripts count the PCells as drawn, so the npn13G2 collector is N+ and its pSD
ring a tie. They flag a space between two wide lines and the part of an N+ area beyond
20 um when another part of it is closer. A run of the kit's deck on small layouts of these
two cases flagged neither.

![Drawn core](doc/plots/lna_core_layout.png)

## Setup and use

The design needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, KLayout with the kit's
PCells, Magic and netgen, Python 3 with NumPy, GNU make and `signoff`, the project's
sign-off tool. `.ci/run` installs what a Debian machine lacks and runs the whole job.

A fresh clone needs two commands, and neither needs anything built beforehand:

```
make sim         # whole sign-off of the LNA on its drawn core; draws the core first
make test        # unit tests: measurement code, model, checks and scripts
```

`make sim` runs every bench at every corner. Other targets run parts of the job:

```
make layout      # build/gds/lna_core.gds from the scripts in layout/
make magic-drc   # Magic's drc(full) on the drawn core
make rule-check  # own LU.b and wide-metal spacing scripts on the drawn core
make model CORNER=ss_cold   # the model bench alone at one corner
make plots       # datasheet curves in doc/plots (needs Debian's python3-matplotlib)
signoff run signoff/lna_core.toml   # DRC, LVS, extraction and core_s21 of the drawn core
```

`PDK_ROOT` defaults to /opt/pdk.

Only a last line of SIGNOFF PASS from `signoff` is a sign-off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN at best.

## Characterisation outside CI

These make targets write their results into characterise/ or doc/plots, each file naming
its generator, and each record in characterise/ names the command, commit and uncommitted
changes of its run. They run on the schematic, except `make iip3`, `make supply-sweep` and
`make plots`, which run on the extracted core.

| Target | What it runs | Result |
|---|---|---|
| `make npn-sweep` | gm/Ic, beta and fT of one npn13G2 Nx=5 unit against Ic, and the fit of the cascode noise equation and of Le from omega_T | Q1 at 5 mA: gm 137.9 mS, beta 777, fT 178 GHz (42.0 GHz with a 0.4 pF Cex), Rb + rE 7.28 ohm, cascode-equation NF 0.70 dB; rerun on commit 4a7da3a with the same figures. The sweep does not model the present Cex of 0.5 pF |
| `make iip3` | two -30 dBm tones 1 MHz apart at 3.5 and 3.7 GHz after a power-up transient, extracted core at tt, ss_cold and ff_hot, through signoff sim | tt -5.88 / -5.00 dBm, ss_cold -7.73 / -7.07 dBm, ff_hot -3.94 / -2.40 dBm (3.5 / 3.7 GHz), run on the core of commit ec8e443 before the tank and output match were resized; the input network is unchanged since and the target was not rerun; 72 to 74 min of CPU a case |
| `make inductance-sweep` | K and B1 against the Q1 emitter return alone, 0 to 0.5 nH, at each supply lead of 0.03 to 1 nH, ff_hot at -40 C | K 2.19 at no return with the 1 nH lead, 2.28 or more at the shorter leads, B1 0.29 or more, run on commit 0852a37 |
| `make feedback-sweep` | K and mu from 0.1 to 6 GHz against the OUT-to-IN resistor, 1.12 to 8 kohm, tt | K passes 1 near 1.73 kohm (low) and 1.84 kohm (high), the design uses 6.5 kohm (K 3.82, BAND high) |
| `make blocks` | block decks of both biases at tt: power-up, supply tones and the AC loop gain of each local loop | Ic1 5.15 mA, base-bias path 41.4 to 56.3 dB from 1 to 100 MHz, reference loop -9.3 dB, Qr loop 101 degrees of margin, cascode-bias loop 108 degrees, supply to CASC 0.026 at 1 MHz |
| `make crossings` | bias, psrr, sparam and stability benches at eight crossings of process, passives, supply and temperature | every locked row holds but vce_peak (up to 2.35 V, fast MOS with slow HBTs at -40 C and 2.4 V); the peak rows, flatness and S22 miss at the crossings with fast passives, as at ff_hot; lowest VCE at slow, hot, 2.0 V is 0.564 V; run on commit 4a7da3a |
| `make supply-sweep` | both states' peak, lowest in-band S21, flatness, S22 and K against the supply lead, 0.01 to 3 nH, extracted core at tt, ss_cold and ff_hot | peaks move by 7 MHz at most over the range at each corner; at tt lowest S21 18.44 dB and S22 -12.73 dB or lower; doc/plots/lna_supply_sweep.png; run on commit 93f2874 |
| `make layout-plot` | picture of the drawn core | doc/plots/lna_core_layout.png |
| `make plots` | sparam, noise and psrr benches on the extracted core at tt, ss_cold and ff_hot, drawn at the 1 nH lead | doc/plots/lna_sparam.png, lna_noise.png, lna_psrr.png, run on commit e70045b in 18 min of wall time; S21 peaks 3.50 and 3.71 GHz at tt, 3.35 and 3.56 GHz at ss_cold, 3.68 and 3.89 GHz at ff_hot |

## Documents

* doc/datasheet.md describes the LNA for its users: ports, operating conditions, every
  row with its source and run, the model beside the transistors, area and curves.
* doc/design_review.rst holds the review of the plan, each finding with its fix and the run
  that covers it.
* doc/failures.rst holds a note for each design failure met, with its cause and fix.
* doc/attempts holds the record of each attempt at the peak power-up stress row.
