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

| Block | Function |
|---|---|
| cascode | Q1 (4 x npn13G2 Nx=5) common emitter, Q2 (2 x Nx=5) common base, Cin, Cex, Cs, Rfb (rppd) |
| base_bias | delta-VBE reference (PTAT, so gm of Q1 holds over temperature), cascoded PMOS copy, Qr diode mirror with base-current cancellation, rppd and cap_cmim filter to BIAS |
| cascode_bias | one-diode divider at 0.72 of the rail with a two-pole hv NMOS gate filter, sets the Q2 base |
| tank_bank | fixed and switched cap_cmim, sg13_hv_nmos switch, BAND inverter, weak BAND pull-down, snubber |
| rail_filter | rsil in series and hv NMOS gate capacitance to ground, feeds VDDB to both biases |
| tank supply (in lna_core) | 10 ohm rsil from VDD to VTANK and 24 pF of cap_cmim from VTANK to VSS, the tank's own return |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked by Cin |
| RFOUT | output | RF output, 50 ohm, DC at ground through Lsh |
| BAND | input | static band select at supply level: low or open selects 3.4 to 3.6 GHz, high selects 3.6 to 3.8 GHz; draws 10 uA at 2.2 V |
| VDD | supply | 2.0 to 2.4 V |
| VSS | ground | on the RF ports' own ground with no series inductance (see Operating conditions) |

The drawn core (lna_core) has the further ports IN, EMIT, TANK, VTANK and CGND for the
coils and the ground-return estimates of lna/lna.spice. Ld runs from TANK to VTANK.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 2.0 to 2.4 V, 2.2 V nominal, fed through 0.5 ohm and 0.03 to 3 nH of series inductance (see Supply network) |
| Ambient temperature | -40 to 100 C |
| Source and load | 50 ohm |
| BAND | static, driven through 1 kohm in the testbenches, or left open |
| Coils | Lb 2.85 nH, Le 0.2 nH, Ld 2.0 nH, Lsh 2.2 nH, Q = 10 at 3.6 GHz, with the self-resonance stated in lna/lna.spice |
| Ground returns | Q1 emitter return 0 to 0.1 nH (0.05 nH in the testbenches, both ends in the stability bench), Q2 base-decoupling return 0.1 nH |
| Ground | VSS, the coil returns and the ground of both RF ports and the supply meet at one point, with no series inductance between them. A ground lead shared by VSS and the coil returns takes K below 1, and 0.1 nH already does (design failure notes, stability with a shared ground lead) |

The sign-off corners are tt (2.2 V, 27 C), ss_cold (slow MOS and HBTs, worst-case resistors
and capacitors, 2.0 V, -40 C) and ff_hot (fast, best-case, 2.4 V, 100 C). Rows that depend
on temperature also run at -40, 27 and 100 C at each corner.

## Supply network

The tank has a supply of its own. Ld's cold end and the tank bank's supply sit on VTANK,
which carries 24 pF of cap_cmim to VSS and is fed from VDD through 10 ohm of rsil. The
resistor drops 50 to 65 mV at the core current. It damps the decoupling against the
supply lead, so the tank's return does not depend on how the die's supply is fed. Without
it, 24 pF on VDD resonates in band with about 0.08 nH and moves both peaks out of place
(design failure notes, tank return through the supply lead). The rail filter and both
biases are fed from VDD directly, as before.

The rows are proven for a supply lead of 0.03 to 1 nH, each with 0.5 ohm in series. The
S-parameter, stability and noise testbenches run the leads 0.03, 0.1, 0.3 and 1 nH and take
the worst, and the power-up, transient and supply-rejection testbenches use 1 nH.
`make supply-sweep` extends the supply inductance from 0.01 to 3 nH on the extracted core at tt, ss_cold
and ff_hot. Over that range each state's peak moves by 7 MHz at most at every corner, and
at tt the lowest in-band S21 stays within 18.44 to 18.64 dB (BAND low) and 18.85 to
19.01 dB (BAND high), flatness within 0.23 to 0.29 dB and S22 at -12.73 dB or lower
(characterise/supply_sweep.txt, commit 93f2874).

![S21 peak and lowest in-band S21 against the supply lead](plots/lna_supply_sweep.png)

## Performance

Every figure names its source. "Extracted" is the CI run of commit 64fe760 (`.ci/run` on a
clean clone, `signoff run signoff/lna.toml`): every testbench on Magic's capacitance
extraction of the drawn core, with the lumped coils of lna/lna.spice. "Model" is the model
bench of the same run (python3 -m model.bench), whose parameters come from that extracted
netlist at the same corner. Each row holds at tt, ss_cold and ff_hot, and at -40, 27 and
100 C where the row names temperatures. The S-parameter, stability and noise rows are the
worst over supply leads of 0.03, 0.1, 0.3 and 1 nH. The worst column gives the corner of
the worst figure, and an empty cell was not read out of the run.

| Parameter | Limit | Typical (tt) | Worst | Source |
|---|---|---|---|---|
| S21, across the selected band, both states | at least 13 dB | 18.44 dB | 15.97 dB (ss_cold, 100 C) | extracted |
| S11, across the selected band | at most -8 dB | -16.16 dB | -12.24 dB (ff_hot, -40 C) | extracted |
| Noise figure, -40 to 70 C | at most 3.0 dB | 1.66 dB | 2.20 dB (ss_cold, 70 C) | extracted |
| Noise figure at 100 C | at most 3.5 dB | 2.04 dB | 2.39 dB (ss_cold) | extracted |
| Rollett K, 0.1 to 20 GHz | above 1 | 4.24 | 2.96 (ff_hot, -40 C) | extracted |
| B1, 0.1 to 20 GHz | above 0 | 0.324 | 0.263 (ff_hot, -40 C) | extracted |
| Supply rejection, (dV/V)/(dIc/Ic), 1 to 100 MHz | at least 30 dB | 37.20 dB | 34.97 dB (ff_hot, -40 C, 1 MHz) | extracted |
| IIP3 at 3.5 GHz (BAND low), two -30 dBm tones 1 MHz apart | at least -10 dBm | -6.39 dBm | -8.04 dBm (ss_cold) | model |
| IIP3 at 3.7 GHz (BAND high) | at least -10 dBm | -5.73 dBm | -7.42 dBm (ss_cold) | model |
| Model gain against transistor S21, 3.5 GHz | at most 0.5 dB | 0.04 dB | 0.04 dB (tt) | model and extracted |
| Model gain against transistor S21, 3.7 GHz | at most 0.5 dB | 0.07 dB | 0.07 dB (tt) | model and extracted |
| Supply power | at most 25 mW at tt | 12.69 mW | | extracted |
| Transient gain, power-up then a tone at each band centre | at least 13 dB | 18.81 dB | 17.45 dB (ss_cold) | extracted |
| DC collector-emitter voltage, every HBT, 2.4 V | at most 1.4 V | | 1.330 V (ff_hot, -40 C) | extracted |
| DC collector-emitter voltage, every HBT, 2.0 V and -40 C | at least 0.5 V | | 0.736 V (ss_cold) | extracted |
| Q1 collector current 20 us after a 10 us ramp | at least 2.5 mA | 5.09 mA | 3.59 mA (ss_cold) | extracted |
| S21 over 20 mismatch samples, tt | at least 13 dB | | 18.02 dB | extracted |
| S11 over 20 mismatch samples, tt | at most -8 dB | | -15.11 dB | extracted |
| Noise figure, stretch goal | at most 2.0 dB at tt | 1.66 dB | | extracted |
| Gain flatness in each band, stretch goal | at most 1 dB at tt | 0.28 dB | | extracted |
| Power-down current, wake-up time, gain 2 us after wake-up | 10 uA, 2 us, 13 dB | not built | | |

The project adds rows of its own in the same run:

| Parameter | Limit | Worst | Source |
|---|---|---|---|
| S21 peak, BAND low, tt, farthest from the band centre over the leads | 3.4 to 3.6 GHz | 3.507 GHz | extracted |
| S21 peak, BAND high, tt | 3.6 to 3.8 GHz | 3.717 GHz | extracted |
| K with the Q1 emitter return at 0 and 0.1 nH | above 1 | 2.47 (ff_hot, -40 C, no return) | extracted |
| B1 with the Q1 emitter return at 0 and 0.1 nH | above 0 | 0.263 (ff_hot, -40 C) | extracted |
| DC collector-emitter voltage, slow HBTs at 2.4 V and 100 C | at most 1.4 V | 1.278 V | extracted |
| Peak collector-emitter voltage during the 10 us and 1 ms supply ramps, 2.4 V | at most 1.6 V | 2.28 V (ff_hot, -40 C), not met | extracted |
| Q1 current after the ramp, 20 mismatch samples | at least 2.5 mA | 4.64 mA | extracted |
| DC collector-emitter voltage at 2.4 V and 100 C, 20 samples | at most 1.4 V | 1.248 V | extracted |
| DC collector-emitter voltage at 2.0 V and -40 C, 20 samples | at least 0.5 V | 0.726 V | extracted |
| Supply rejection, 20 samples | at least 30 dB | 36.87 dB | extracted |
| Model S21 peak against the transistors, BAND low | at most 0.3 % | 0.044 % (ff_hot) | model and extracted |
| Model S21 peak against the transistors, BAND high | at most 0.3 % | 0.011 % (tt) | model and extracted |
| S22 across the selected band, stretch | at most -10 dB | -12.16 dB at tt; -5.80 dB (ff_hot, -40 C), missed at the cap corners | extracted |

S12 is -38.0 dB or lower in both bands at every corner, temperature and lead. S22 is
-12.16 dB or lower at tt. The cap corners move the tank by about 5 %, so S22 reaches
-8.00 dB at ss_cold and -5.80 dB at ff_hot (-40 C); the stretch goal of -10 dB is met at tt
only. The 50 ohm load is still driven with at least 13 dB of gain at every corner.

At ff_hot and -40 C the supply rejection at 1, 3, 10, 30 and 100 MHz is 34.97, 44.25,
39.38, 40.02 and 51.18 dB, and its worst is the same as before the tank got its own supply
(34.97 dB). The 1 MHz tone is set inside the base bias (design failure notes, supply
rejection of the extracted core).

## Linearity

IIP3 is judged on the model, which runs at every corner in sign-off. The transistor
two-tone test (`make iip3`) repeats it on the extracted core: two -30 dBm tones 1 MHz apart
after a power-up transient, the products taken over one whole beat period. The lower of
the two sides is the figure in both. The two-tone figures below are of the core of commit
ec8e443, before the tank and the output match were resized; the input network is unchanged
since, and `make iip3` was not rerun on the present core.

| Corner | 3.5 GHz, model | 3.5 GHz, two-tone | 3.7 GHz, model | 3.7 GHz, two-tone |
|---|---|---|---|---|
| tt | -6.39 dBm | -5.88 dBm (ec8e443) | -5.73 dBm | -5.00 dBm (ec8e443) |
| ss_cold | -8.04 dBm | -7.73 dBm (ec8e443) | -7.42 dBm | -7.07 dBm (ec8e443) |
| ff_hot | -4.52 dBm | -3.94 dBm (ec8e443) | -3.80 dBm | -2.40 dBm (ec8e443) |

The model figures are from the model bench of the CI run of commit 64fe760 (worst supply
lead), the
two-tone figures from `make iip3` of commit ec8e443's netlists (characterise/iip3.txt),
which took 72 to 74 minutes of CPU a case. On that earlier core the model bench gave -5.81 /
-5.14 dBm at tt, -7.97 / -7.35 dBm at ss_cold and -3.38 / -2.61 dBm at ff_hot, within
0.6 dB of the two-tone run. The present core's higher tank and output-match gain brings the
model's IIP3 down by 0.1 to 1.2 dB; the worst is 1.96 dB above the limit of -10 dBm. The
output 1 dB compression point was not simulated.

## Noise figure and supply rejection, model and transistors

The model prints its noise figure and supply rejection beside the transistor figures. Its
noise figure is at the band centre, and the transistor figure at the same frequency is read
from the spectra of the noise testbench. The transistor supply rejection is the lowest tone
of the psrr testbench at the corner's own temperature. Every figure is from the CI run of
commit 64fe760 on the extraction, at the worst supply lead.

| Corner | NF 3.5 GHz, model | NF 3.5 GHz, transistors | NF 3.7 GHz, model | NF 3.7 GHz, transistors | Supply rejection, model | Supply rejection, transistors |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.46 dB | 1.56 dB | 1.50 dB | 1.61 dB | 38.7 dB | 37.2 dB |
| ss_cold, -40 C | 1.24 dB | 1.42 dB | 1.30 dB | 1.49 dB | 36.3 dB | 35.7 dB |
| ff_hot, 100 C | 1.66 dB | 1.72 dB | 1.69 dB | 1.76 dB | 40.2 dB | 38.2 dB |

The model reads 0.06 to 0.19 dB of noise figure low. It leaves out the noise of the
base-bias devices behind the feed resistor and of the HBTs' collector and substrate
resistances. Its supply rejection is the lowest over 1, 3.2, 10, 32 and 100 MHz and is 0.6
to 2.0 dB optimistic against the psrr testbench. The model has no thermal dynamics, which
the testbench's transient includes.

The model takes the re, rbx and rcx of both cascode devices at each device's own
temperature, the ambient plus its self-heating, by the card's law R (T/TNOM)^X. Q2's
output capacitance comes from its operating point, and the tank bank enters as an n-port
with its inner nets, so that its losses follow the frequency. Against the transistor S21
of its own bench, over the four supply leads of the same run, the model's gain is high by
0.03 to 0.07 dB and its S21 peak lies within 0.044 %:

| Corner | Model gain 3.5 GHz | Transistor S21 3.5 GHz | Model gain 3.7 GHz | Transistor S21 3.7 GHz | Peak error, low / high |
|---|---|---|---|---|---|
| tt, 27 C | 18.90 dB | 18.86 dB | 19.28 dB | 19.22 dB | 0.035 / 0.011 % |
| ss_cold, -40 C | 17.54 dB | 17.50 dB | 18.03 dB | 17.97 dB | 0.027 / 0.009 % |
| ff_hot, 100 C | 19.04 dB | 19.01 dB | 19.49 dB | 19.43 dB | 0.044 / 0.009 % |

The gains are at the 1 nH lead, and the peak errors are the worst lead. Before these two
changes the model's tank resonated 0.5 to 0.9 % above the transistors' and the gain was
off by up to 0.29 dB at ss_cold (design failure notes, model S21 peak above the
transistor's).

## Supply power

| Corner | Supply | Temperature | Q1 current | Supply power |
|---|---|---|---|---|
| tt | 2.2 V | 27 C | 5.09 mA | 12.69 mW |
| ss_cold | 2.0 V | -40 C | 3.59 mA | 8.14 mW |
| ff_hot | 2.4 V | 100 C | 7.07 mA | 19.21 mW |

The figures are the bias testbench of the CI run of commit 64fe760, averaged over the settled end of a
10 us supply ramp. The specification limits the power to 25 mW at tt only.

## Area

| Figure | Value | Source |
|---|---|---|
| Core area | 335,465 um2, about 516 by 650 um | signoff's LVS figure, `signoff run signoff/lna_core.toml` in the CI run of commit 64fe760 |
| MIM area | 37,011 um2, 21 % of the 174,800 um2 that rule MIM.gR allows a whole chip | KLayout's merged area of the MIM layer of the same layout (make layout) |
| Extracted wiring capacitance | 16.5 pF | signoff's extraction figure of the same run |

The core holds the HBTs, both biases, the switch bank, the rail filter, the tank feed and
the tank decoupling. The 10 ohm feed sits above the decoupling in space that was empty, so
the core did not grow. The four coils are off the core. The core passes the kit's KLayout DRC with the
recommended rules and netgen's LVS, and the project's own scripts for rule LU.b and the
wide-metal spacing rules find no violation (`make rule-check`).

![Drawn core](plots/lna_core_layout.png)

## Curves

The curves come from `make plots` of commit e70045b, which simulates the sparam, noise and
psrr testbenches on the extracted core at tt, ss_cold and ff_hot, each at its own supply
and temperature, and draws them at the 1 nH supply lead.

![S21, S11 and S22](plots/lna_sparam.png)

![Noise figure](plots/lna_noise.png)

![Supply rejection](plots/lna_psrr.png)

At tt each band state peaks inside its own band, at 3.50 GHz (BAND low) and 3.71 GHz (BAND
high), and the lowest in-band S21 is 18.58 and 18.97 dB. The cap corners move both peaks by
about 5 %, to 3.35 and 3.56 GHz at ss_cold (-40 C) and to 3.68 and 3.89 GHz at ff_hot
(100 C), where the lowest in-band gain is still 16.84 and 17.96 dB. S22 has its dip at the
tank's resonance and follows the tank at the cap corners. S11 stays below -12 dB in both
states at every corner. The noise figure rises with frequency and with temperature, to
1.65 dB at tt, 1.54 dB at ss_cold and 1.79 dB at ff_hot across the bands. The supply
rejection is lowest at 1 MHz at every corner (37.20, 35.68 and 38.21 dB at tt, ss_cold and
ff_hot at their own temperatures, BAND low), where the base bias's own couplings set it.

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
  also carries the baseband logic. MIM is kept for the RF nodes, the tank decoupling and
  the base-bias filter, 37,011 um2 in all.
* **Le above the equation's value.** The equation Le = (50 ohm - (Rb + rE))/omega_T gives
  about 0.16 nH at 5 mA with a 0.4 pF Cex (make npn-sweep). The coil is 0.2 nH because it
  has to carry all the degeneration that stability needs with no emitter return at all
  (design failure notes, stability that rested on the emitter-return estimate). The
  sweep was not rerun for the present Cex of 0.5 pF.
* **Peak power-up stress.** The specification's rows hold the DC collector-emitter voltage;
  the project adds the kit's 1.6 V safe-operating check at any instant of the 10 us and 1 ms
  supply ramps (vce_peak). It is not met: the delta-VBE core and the cascode-gate copy of
  the base bias see about 2.2 V at near-zero current until the reference starts. Four
  recorded attempts each lost another row. Over these two ramps, Q1, Q2 and
  the cascode-bias diode stay at 1.50 V or less. A 1 us ramp, or a supply that drops out and
  returns with 1 us edges, takes Q2 above 1.6 V too, because the cascode base lags the
  supply by about 2.5 us.

## What was not run

* The power-down mode is later work and is not built; its three rows stand in signoff/pending.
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
