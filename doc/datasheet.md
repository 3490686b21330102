# lumen-band LNA: dual-band 3.4 to 3.8 GHz low-noise amplifier on IHP SG13G2

The LNA is the first stage of an LTE small-cell receiver and sits at the antenna port on
the same die as the baseband logic. It gives at least 13 dB of gain with a noise figure
below 3 dB from 3.4 to 3.8 GHz, in two band states that a static BAND pin selects. The core
is an npn13G2 cascode with inductive emitter degeneration, an OUT-to-IN feedback resistor
and a parallel LC tank whose switched cap_cmim bank moves the tank between the low band
(3.4 to 3.6 GHz) and the high band (3.6 to 3.8 GHz). The four coils are lumped models with
Q = 10 at 3.6 GHz and stay outside the drawn core.

## Block diagram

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
                                                    Lsh 2.2n
 VDD -- rail_filter (rsil + MOS gate) --> VDDB: base_bias, cascode_bias
```

| Block | Function |
|---|---|
| cascode | Q1 (4 x npn13G2 Nx=5) common emitter, Q2 (2 x Nx=5) common base, Cin, Cex, Cs, Rfb (rppd) |
| base_bias | delta-VBE reference (PTAT, so gm of Q1 holds over temperature), cascoded PMOS copy, Qr diode mirror with base-current cancellation, rppd and cap_cmim filter to BIAS |
| cascode_bias | one-diode divider at 0.72 of the rail with a two-pole hv NMOS gate filter, sets the Q2 base |
| tank_bank | fixed and switched cap_cmim, sg13_hv_nmos switch, BAND inverter, weak BAND pull-down, snubber |
| rail_filter | rsil in series and hv NMOS gate capacitance to ground, feeds VDDB to both biases |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked by Cin |
| RFOUT | output | RF output, 50 ohm, DC at ground through Lsh |
| BAND | input | static band select at supply level: low or open selects 3.4 to 3.6 GHz, high selects 3.6 to 3.8 GHz; draws 10 uA at 2.2 V |
| VDD | supply | 2.0 to 2.4 V |
| VSS | ground | |

The drawn core (lna_core) has the further ports IN, EMIT, TANK and CGND for the coils and
the ground-return estimates of lna/lna.spice.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 2.0 to 2.4 V, 2.2 V nominal, fed through 0.5 ohm and 1 nH in every testbench |
| Ambient temperature | -40 to 100 C |
| Source and load | 50 ohm |
| BAND | static, driven through 1 kohm in the testbenches, or left open |
| Coils | Lb 2.85 nH, Le 0.2 nH, Ld 2.0 nH, Lsh 2.2 nH, Q = 10 at 3.6 GHz, with the self-resonance stated in lna/lna.spice |
| Ground returns | Q1 emitter return 0 to 0.1 nH (0.05 nH in the testbenches, both ends in the stability bench), Q2 base-decoupling return 0.1 nH |

The sign-off corners are tt (2.2 V, 27 C), ss_cold (slow MOS and HBTs, worst-case resistors
and capacitors, 2.0 V, -40 C) and ff_hot (fast, best-case, 2.4 V, 100 C). Rows that depend
on temperature also run at -40, 27 and 100 C at each corner.

## Performance

Every figure names its source. "Extracted" is `signoff run signoff/lna.toml --release` of
commit ec8e443: every testbench on Magic's capacitance extraction of the drawn core, with the
lumped coils of lna/lna.spice. "Model" is the model bench of the same run (python3 -m
model.bench), whose parameters come from that extracted netlist at the same corner.
"Schematic" is `signoff sim signoff/lna.toml --schematic` of commit 6f5c990, which has the
same circuit. Each row holds at tt, ss_cold and ff_hot, and at -40, 27 and 100 C where the
row names temperatures. The worst column gives the corner of the worst figure.

| Parameter | Limit | Typical (tt) | Worst | Source |
|---|---|---|---|---|
| S21, across the selected band, both states | at least 13 dB | 17.79 dB | 15.55 dB (ss_cold, 100 C) | extracted |
| S11, across the selected band | at most -8 dB | -19.72 dB | -15.58 dB (ff_hot, -40 C) | extracted |
| Noise figure, -40 to 70 C | at most 3.0 dB | 1.66 dB | 2.21 dB (ss_cold, 70 C) | extracted |
| Noise figure at 100 C | at most 3.5 dB | 2.04 dB | 2.39 dB (ss_cold) | extracted |
| Rollett K, 0.1 to 20 GHz | above 1 | 3.07 | 2.15 (ff_hot, -40 C) | extracted |
| B1, 0.1 to 20 GHz | above 0 | 0.274 | 0.242 (ff_hot, -40 C) | extracted |
| K with the Q1 emitter return at 0 and 0.1 nH | above 1 | | 1.73 (ff_hot, -40 C, no return) | extracted |
| Supply rejection, (dV/V)/(dIc/Ic), 1 to 100 MHz | at least 30 dB | 35.73 dB | 30.56 dB (ff_hot, -40 C) | extracted |
| IIP3 at 3.5 GHz (BAND low), two -30 dBm tones 1 MHz apart | at least -10 dBm | -5.81 dBm | -7.97 dBm (ss_cold) | model |
| IIP3 at 3.7 GHz (BAND high) | at least -10 dBm | -5.14 dBm | -7.35 dBm (ss_cold) | model |
| Model gain against transistor S21, 3.5 GHz | at most 0.5 dB | 0.02 dB | 0.09 dB (ss_cold) | model and extracted |
| Model gain against transistor S21, 3.7 GHz | at most 0.5 dB | 0.02 dB | 0.15 dB (ss_cold) | model and extracted |
| Supply power | at most 25 mW at tt | 12.69 mW | | extracted |
| Transient gain, power-up then a tone at each band centre | at least 13 dB | 18.27 dB | 16.60 dB (ss_cold) | extracted |
| DC collector-emitter voltage, every HBT, 2.4 V | at most 1.4 V | | 1.330 V (ff_hot, -40 C) | extracted |
| DC collector-emitter voltage, every HBT, 2.0 V and -40 C | at least 0.5 V | | 0.736 V (ss_cold) | extracted |
| Q1 collector current 20 us after a 10 us ramp | at least 2.5 mA | 5.09 mA | 3.59 mA (ss_cold) | extracted |
| S21 over 20 mismatch samples, tt | at least 13 dB | | 17.25 dB | extracted |
| S11 over 20 mismatch samples, tt | at most -8 dB | | -17.51 dB | extracted |
| Noise figure, stretch goal | at most 2.0 dB at tt | 1.66 dB | | extracted |
| Gain flatness in each band, stretch goal | at most 1 dB at tt | 1.01 dB (missed) | | extracted |

The project adds rows of its own in the same run:

| Parameter | Limit | Worst | Source |
|---|---|---|---|
| DC collector-emitter voltage, slow HBTs at 2.4 V and 100 C | at most 1.4 V | 1.320 V | extracted |
| B1 with the Q1 emitter return at 0 and 0.1 nH | above 0 | 0.242 (ff_hot, -40 C) | extracted |
| Peak collector-emitter voltage during both supply ramps, 2.4 V | at most 1.6 V | 2.28 V (ff_hot, -40 C), not met | extracted |
| Q1 current after the ramp, 20 mismatch samples | at least 2.5 mA | 4.33 mA | extracted |
| DC collector-emitter voltage at 2.4 V and 100 C, 20 samples | at most 1.4 V | 1.317 V | extracted |
| DC collector-emitter voltage at 2.0 V and -40 C, 20 samples | at least 0.5 V | 0.668 V | extracted |
| Supply rejection, 20 samples | at least 30 dB | 35.41 dB | extracted |
| S22 across the selected band, stretch | at most -10 dB | -5.42 dB (ss_cold, -40 C), missed | extracted |

The schematic gives, at tt, S21 18.35 dB, S11 -16.49 dB, noise figure 1.55 dB and supply
rejection 40.7 dB, and at worst S21 16.14 dB, noise figure 2.04 dB, supply rejection 38.3 dB
and K 1.96. The drawn wiring costs about 0.6 dB of gain and 0.2 dB of noise figure, and most
of the rejection margin; the design failure notes (supply rejection of the extracted core)
record the search for its cause.

S12 is -43.2 dB or lower at every corner and temperature (ff_hot, 100 C). S22 is -5.4 dB at
worst (ss_cold, -40 C) and -9.1 dB at best (ff_hot, 100 C), so the output match is the weak
side of the design; the 50 ohm load is still driven with at least 13 dB of gain.

## Linearity

IIP3 is judged on the model, which runs at every corner in sign-off. The transistor
two-tone test (`make iip3`) repeats it on the extracted core: two -30 dBm tones 1 MHz apart
after a power-up transient, the products taken over one whole beat period. The lower of
the two sides is the figure in both.

| Corner | 3.5 GHz, model | 3.5 GHz, two-tone | 3.7 GHz, model | 3.7 GHz, two-tone |
|---|---|---|---|---|
| tt | -5.81 dBm | -5.88 dBm | -5.14 dBm | -5.00 dBm |
| ss_cold | -7.97 dBm | -7.73 dBm | -7.35 dBm | -7.07 dBm |
| ff_hot | -3.38 dBm | -3.94 dBm | -2.61 dBm | -2.40 dBm |

The model figures are from the model bench of the release run, the two-tone figures from
`make iip3` of commit ec8e443's netlists (characterise/iip3.txt), which took 72 to 74 minutes
of CPU a case. The two agree within 0.6 dB, and at ss_cold, the corner closest to the
limit, the model is 0.24 and 0.28 dB below the transistors. On the schematic at tt the model
gives -6.08 and -5.38 dBm (model bench, `signoff sim --schematic`) against -6.39 and -5.34 dBm
from the two-tone run of commit 8dd3bee. The worst IIP3 is 2.3 dB above the limit of
-10 dBm. The output 1 dB compression point was not simulated.

## Noise figure and supply rejection, model and transistors

The model prints its noise figure and supply rejection beside the transistor figures. Its
noise figure is at the band centre, the transistor figure at the same frequency is read
from the noise testbench of `make plots` (same commit, extracted core).

| Corner | NF 3.5 GHz, model | NF 3.5 GHz, transistors | NF 3.7 GHz, model | NF 3.7 GHz, transistors | Supply rejection, model | Supply rejection, transistors |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.46 dB | 1.56 dB | 1.51 dB | 1.62 dB | 38.0 dB | 35.7 dB |
| ss_cold, -40 C | 1.25 dB | 1.42 dB | 1.30 dB | 1.49 dB | 36.1 dB | 35.4 dB |
| ff_hot, 100 C | 1.65 dB | 1.72 dB | 1.69 dB | 1.76 dB | 37.9 dB | 35.6 dB |

The model reads 0.07 to 0.19 dB of noise figure low. It leaves out the noise of the base-bias
devices behind the feed resistor and of the HBTs' collector and substrate resistances. Its
supply rejection is the lowest over 1, 3.2, 10, 32 and 100 MHz and is 0.7 to 2.3 dB
optimistic against the psrr testbench. The model has no self-heating, which the testbench's
transient includes.

The model's gain agrees with the transistor S21 of its own bench within 0.15 dB at every
corner:

| Corner | Model gain 3.5 GHz | Transistor S21 3.5 GHz | Model gain 3.7 GHz | Transistor S21 3.7 GHz |
|---|---|---|---|---|
| tt | 18.36 dB | 18.37 dB | 18.33 dB | 18.30 dB |
| ss_cold | 16.77 dB | 16.68 dB | 16.78 dB | 16.63 dB |
| ff_hot | 20.00 dB | 19.94 dB | 19.96 dB | 19.90 dB |

## Supply power

| Corner | Supply | Temperature | Q1 current | Supply power |
|---|---|---|---|---|
| tt | 2.2 V | 27 C | 5.09 mA | 12.69 mW |
| ss_cold | 2.0 V | -40 C | 3.59 mA | 8.14 mW |
| ff_hot | 2.4 V | 100 C | 7.07 mA | 19.21 mW |

The figures are the bias testbench of the release run, averaged over the settled end of a
10 us supply ramp. The specification limits the power to 25 mW at tt only.

## Area

| Figure | Value | Source |
|---|---|---|
| Core area | 335,465 um2, about 516 by 650 um | signoff's LVS figure, `signoff run signoff/lna_core.toml --release` of commit ec8e443 |
| MIM area | 37,155 um2, 21 % of the 174,800 um2 that rule MIM.gR allows a whole chip | the drawn core |
| Extracted wiring capacitance | 16.5 pF | Magic's extraction |

The core holds the HBTs, both biases, the switch bank, the rail filter and the supply
decoupling. The four coils are off the core. The core passes the kit's KLayout DRC with the
recommended rules and netgen's LVS, and the project's own scripts for rule LU.b and the
wide-metal spacing rules find no violation (`make rule-check`).

![Drawn core](plots/lna_core_layout.png)

## Curves

The curves come from `make plots`, which simulates the sparam, noise and psrr testbenches
on the extracted core at tt, ss_cold and ff_hot, each at its own supply and temperature.

![S21, S11 and S22](plots/lna_sparam.png)

![Noise figure](plots/lna_noise.png)

![Supply rejection](plots/lna_psrr.png)

Each band state has a broad gain curve whose peak lies below its band (3.23 GHz for BAND
low and 3.36 GHz for BAND high at tt, 3.09 and 3.22 GHz at ss_cold, 3.39 and 3.52 GHz at
ff_hot), so S21 falls across the band by about 1 dB and the in-band figure is set at the
upper edge. S11 has its dip between 3.5 and 3.8 GHz and stays below -15 dB in both states.
The noise figure rises with frequency and with temperature. The supply rejection is lowest
at 30 MHz at every corner (35.7, 35.4 and 35.6 dB at tt, ss_cold and ff_hot, BAND low).

## Where the design differs from the specification's wording

* **No emitter follower in the base bias.** The specification names a mirror-plus-emitter-
  follower base bias. A follower stacked on the reference current source puts the PMOS
  output at VBE(Qr) + VBE(follower), about 1.70 V at ss_cold, which leaves the sg13_hv_pmos
  0.24 to 0.30 V at 2.0 V, far too little output resistance for the supply rejection, and it
  would put Qr at 1.53 V collector-emitter at tt, above the 1.4 V limit. Qr is therefore
  diode-connected and fed from the cascoded PMOS copy, and the Q1 base current is cancelled
  by ten times the feed resistance in the Qr base. The figures are the plan's hand
  calculation, recorded in the design failure notes.
* **MOS gate capacitance in place of cap_cmim for bias decoupling.** The bias-rail filter is
  rsil with 20 pF of hv NMOS gate to ground, and the cascode-base filter is 95,400 um2 of hv
  NMOS gate with no MIM. Rule MIM.gR allows 174,800 um2 of MIM for a whole chip, which
  also carries the baseband logic. MIM is kept for the RF nodes, the supply decoupling and
  the base-bias filter, 37,155 um2 in all.
* **Le above the equation's value.** The equation Le = (50 ohm - (Rb + rE))/omega_T gives
  about 0.16 nH at 5 mA with a 0.4 pF Cex (make npn-sweep). The coil is 0.2 nH because it
  has to carry all the degeneration that stability needs with no emitter return at all
  (design failure notes, stability that rested on the emitter-return estimate). The
  sweep was not rerun for the present Cex of 0.5 pF.
* **Peak power-up stress.** The specification's rows hold the DC collector-emitter voltage;
  the project adds the kit's 1.6 V safe-operating check at any instant of both supply
  ramps (vce_peak). It is not met: the delta-VBE core and the cascode-gate copy of the base
  bias see about 2.2 V at near-zero current until the reference starts. Four recorded
  attempts each lost another row. Q1, Q2 and the cascode-bias diode stay at
  1.50 V or less.

## What was not run

* The power-down mode is later work and is not built.
* ngspice has no periodic noise analysis. The noise figure is from .noise about the
  operating point, which holds for this unclocked circuit.
* Mismatch is simulated at the typical corner only, with 20 fixed seeds, on the bias and on
  S21 and S11.
* The extraction is capacitance only. The inductance of the CASC and CGND straps (about
  220 um between the cascode and the cascode-bias bank) is not simulated; lna/lna.spice
  carries 0.1 nH for the Q2 base return and 0 to 0.1 nH for the Q1 emitter return as
  stated estimates.
* The coils are lumped models; no electromagnetic simulation of coils or pads was run.
* The model leaves out the nonlinearity of Q2, of Cmu and of the output swing, avalanche,
  and self-heating at the tone spacing.
* The transistor two-tone IIP3 runs outside CI (about 72 minutes of CPU a case on the
  extracted core), so a change of the circuit is judged by the model until `make iip3` is
  run again.
