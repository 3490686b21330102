Design failures
===============

Each note gives what failed, why, and what we changed. Figures name the run that gave
them. A run named "signoff sim" is ``signoff sim signoff/lna.toml BENCH --corner tt`` on the
schematic, a run named "block bench" is ``make blocks``.

Emitter follower left out of the reference stack
------------------------------------------------

The specification asks for a beta-helper emitter follower on the Qr mirror. Stacked on the
reference current source it puts the PMOS output at VBE(Qr) + VBE(follower), about 1.70 V
at ss_cold, which leaves the sg13_hv_pmos 0.24 to 0.30 V at 2.0 V. At that voltage Iref times
the output resistance is 1 V (200/5 um) to 80 V (3 mm/5 um), and the supply rejection needs
about 240 V. Qr itself would sit at 1.53 V at tt, above the 1.4 V VCE limit. These are the
plan's figures, not a run of ours.

We made Qr diode-connected and fed it from the PMOS directly, which leaves the source 1.06
to 1.61 V across the corners. The base current of Q1 is cancelled with 10 R_f in the Qr base
instead of a follower. The follower is not used anywhere in the design.

Feedback resistor of 3 kohm regenerates below the band
------------------------------------------------------

With XRfb at l = 11.4 um (about 3 kohm) K fell to 0.87 at tt. The feedback from OUT to IN
encloses the tank and the output high-pass, so its loop gain peaks below the band. We swept
the length (signoff sim, sparam bench): 15.4 um gave K 1.26, 19.2 um gave K 1.63 and 23 um
gave K 2.0. We took 19.2 um, about 5 kohm, which keeps S11 below -14 dB. ``make
feedback-sweep`` repeats the sweep with K and mu from 0.1 to 6 GHz.

Low band centred at 3.33 GHz
----------------------------

The first tank capacitors (fixed 16 um, switched 12 um squares) put the low-band peak at
3.33 GHz and lost about 1 dB at 3.6 GHz. The wire loads and the snubber had not been
counted when the squares were sized. We cut them to 15 um and 10 um, which moved the low
peak to 3.50 GHz (signoff sim, sparam bench).

Power-up transient stops at 100 C
---------------------------------

The 1 ms power-up of the bias bench stopped on "timestep too small" in Q1 at 100 C with the
default reltol. ``reltol=1e-4`` in the sign-off configuration fixes it, and every bench runs
with it.

Cascode VCE above 1.4 V with slow HBTs at 2.4 V and 100 C
---------------------------------------------------------

The Q2 base current of slow HBTs drops across the cascode-base divider, so VCE1 falls and
VCE2 rises. With the first divider VCE2 reached 1.389 V at ss_cold's process, 2.4 V and
100 C (signoff sim, bias bench), close to the 1.4 V limit, and no locked row ran that case.
We raised the tracking divider to 8 kohm over 14 kohm plus two diodes, which brought VCE2 to
1.311 V, and added the project's own row ``vce_max_slow_hot``.

Supply rejection of 17 dB from the base bias
--------------------------------------------

The first base bias used a constant-gm MOS reference (1:4 PMOS pair, NMOS mirror at
L = 5 um) and gave 16.9 to 19.4 dB from 1 to 10 MHz (signoff sim, psrr bench). With the base
bias alone on a quiet rail the whole LNA gave 51.8 dB at 3 MHz, so the base bias was the
path. We found three causes, one after the other:

* The reference current moved with the supply. A DC sweep gave a sensitivity
  (dI/I)/(dV/V) of 0.092, or 20.7 dB. The hv NMOS has a channel-length coefficient of
  0.014/V at L = 5 um, and the constant-gm loop roughly doubles it. We replaced the MOS core
  with a delta-VBE core (one unit against eight, PTAT current), whose mirror errors are
  divided by ln 8. The core's sensitivity fell to 0.011.
* The 0.5 mA output PMOS coupled the rail through its Cgd and drain capacitance, and at
  2.0 V it sat at the edge of saturation (VDS 0.30 V against VDSAT 0.335 V after a first
  cascode try). We cascoded it and biased the cascode gate one 1.4 V VSG below the rail, so
  the output device keeps about 0.5 V.
* With a 5 pF dominant-pole capacitor on the Qr base the Qr loop was stable (82 degrees)
  but its crossover of 21 MHz left the MIRROR node high-impedance above it, and the 30 MHz
  rejection fell to 20 dB in the block bench. We put 0.5 pF across the 10 R_f leg instead,
  so Qr stays diode-connected at high frequency (crossover 12 GHz, 97 degrees of phase
  margin, 30 MHz rejection 54.5 dB in a block-bench copy).

The final filter to the Q1 base went from 5 pF to 20 pF. The whole LNA now gives 37.4 dB at
1 MHz and 41.0, 46.0, 48.5 and 68.0 dB at 3, 10, 30 and 100 MHz (signoff sim, psrr bench).

Cascode-base path at fast and cold
----------------------------------

With the base bias mended, the whole LNA gave 28.96 dB at 1 MHz at ff_hot's process, 2.4 V
and -40 C (signoff run, psrr bench). With the cascode bias alone on a quiet rail the same run
gave 36.9 dB, so the cascode-base divider was now the path. Its 480 pF put the pole near
65 kHz, which passes about a fifteenth of the 0.2 VDD tracking at 1 MHz into VCE1. We put an
hv NMOS gate under each cmim square, inverted by the 1.9 V cascode base. The full 1.9 nF gave
35.3 dB but left VCE2 at 1.41 V 20 us after the 10 us ramp, because the cascode base had
not settled. Half that gate area (1.2 nF in all, pole near 27 kHz) gives 33.8 dB at the same
corner and keeps VCE2 at 1.34 V (signoff run, psrr and bias benches).

Stalled operating points and power-up runs
------------------------------------------

The delta-VBE reference starts from a regenerative kick, and the first runs of the whole LNA
with it stopped on "timestep too small" at -40 C and at 100 C on the 1 ms ramp, and the
operating point of the noise and S-parameter benches failed at -40 C. Three changes together
cleared every corner:

* the start-up pull-down MS1 was cut from 2/1 um to 0.5/4 um, since the hard kick stalled
  the cold power-up;
* the sign-off options add a 1e13 ohm shunt at every node and a junction gmin of 1e-15;
* the bias bench runs its two ramps one after the other on one copy of the LNA, with gear
  integration. With two copies in one run the slow copy stalled at 0.87 V on a step forced
  by the other. Gear is used in this bench only, and stability is shown by the loop-gain
  deck and the S-parameters.

Stability that rested on the emitter-return estimate
----------------------------------------------------

The first circuit had a 0.15 nH emitter coil and counted on a further 0.1 nH estimate for the
Q1 emitter return. With the return at 0.05 nH K fell to 0.80 at ff_hot and -40 C, and to
0.49 with no return at all (signoff sim, stability bench with the return swept). A
capacitance extraction holds no inductance, so the extracted run could never have shown a
shorter return than the one guessed.

The degeneration that stability needs now sits in the stated coil, and the return is treated
as anywhere from 0 to 0.1 nH on top of it. The feedback resistor went from 19.2 to 25 squares
(about 6.5 kohm), which did most of the work: with the 0.25 nH coil it took K at zero return
from 1.05 to 1.45. A larger Cex (0.5 pF) then let the coil come down to 0.2 nH with Lb at
2.85 nH, so S11 stays near -12 dB or better across the whole return range. The output match
moved to 0.5 pF and 4 nH, which took S22 at ff_hot from -3.1 to -8.7 dB. K is now 1.64 at
worst (ff_hot, -40 C, no return), and the rows ``k_factor_return`` and ``b1_return`` hold
both ends of the range at every corner. ``make inductance-sweep`` records the sweep of the
return alone at that corner.

Cascode base lagging the supply at power-up
-------------------------------------------

The first cascode-base bias charged 1.2 nF through a 5 kohm divider (tau about 6 us), so the
cascode base was about 0.85 V short of its final value when Q1 turned on at the end of a
10 us ramp. VCE2 reached 2.12 V at ss, 2.4 V and 100 C, against the kit's 1.6 V safe-operating
check, and the block's 320,000 um2 of MIM was above what rule MIM.gR allows for a whole chip.

A fast cascode base showed a second limit. The base bias turns Q1 on a little after the ramp
ends, and until then the Q1 collector floats below the cascode base. The BIAS edge then lifts
that collector through Cmu, so a cascode base that had already settled put 1.66 V across Q1 at
ff and -40 C. A divider with two diodes made this worse, since it set the cascode base 0.3 V
higher cold than hot.

We replaced the block with a one-diode divider (0.72 of the rail, 4.5 kohm) and a two-pole RC
filter of 220 pF, 3 kohm and 200 pF, all hv NMOS gate (95,400 um2, no MIM). A 4.9 Mohm base
resistor on the diode offsets the drop of the Q2 base current where beta is low. For the same
rejection at 1 MHz two poles need far less delay than one, so the ramp lag is about 2.5 us
(signoff sim, bias and psrr benches).

Base-bias HBTs at the rail during the ramp (open)
-------------------------------------------------

With the cascode base mended, the peak-VCE row still read 1.92 to 2.22 V (signoff sim, bias
bench), now from the base bias. The delta-VBE core units and the cascode-gate copy have their
collectors on GATEP and CASCODE_GATE, which sit at the rail while the reference is off, so
both see the whole supply at near-zero current until the reference starts. Over the 10 us
and 1 ms ramps of the bias bench, Q1, Q2 and the cascode-bias diode stay at 1.50 V or less.
Four attempts, each on the schematic at the three corners, did not close the row without
losing another:

1. An hv NMOS cascode on each collector, with a gate one VBE and one VGS above ground fed by a
   leg of the PMOS mirror. The peak fell to 1.51 V, but supply rejection fell from 38.8 to
   31.5 dB at tt and -40 C, and removing either cascode alone did not bring it back.
2. The same gate stack fed from the rail through 140 kohm of rhigh, with a wide diode NMOS.
   Rejection rose to 40.9 dB, but the core units sat at 0.34 V at ss, 2.0 V and 100 C.
3. The same with a narrow diode NMOS. Peak 1.51 V, rejection 38.3 dB, core units at 0.51 V at
   that crossing, and every bias and mismatch row met. The operating point then failed at
   ss_cold at 27 and 100 C in the S-parameter and noise benches, which use .op, and neither
   more iterations nor one gate stack per cascode made it converge at every corner.
4. The cascode-gate copy replaced by its cascode alone, degenerated by an rppd, with 20 pF of
   gate capacitance on the cascode gate. The operating point converged everywhere and the
   peak was 1.54 V, but rejection fell to 29.8 dB at ss_cold and 27 C, since the sink current
   then follows the gate stack's supply dependence.

The base bias is back to the circuit without cascodes, and ``vce_peak`` stays open with its
figure. A start-up that runs the reference during the ramp, so that GATEP never stays at the
rail, is the next thing to try.

This note first said that Q1 and Q2 stay at 1.50 V or less over both supply ramps, without
naming the ramps, and the bias bench runs a 10 us and a 1 ms ramp only. A faster supply edge
takes Q2 over the limit, because the cascode base lags the supply by about 2.5 us in its
two-pole filter while Q2's collector follows the supply through Ld and Q1 is still off.
Scratch copies of the bias bench on the extracted core of commit eec853a, at tt, gave:

* with the 10 us ramp cut to 1 us, a Q2 peak of 2.00 V, 2.01 V and 2.02 V at 2.2 V and -40,
  27 and 100 C, and 1.81 V at 2.0 V and -40 C. Ic1 was at least 5.09 mA 29 us after the
  ramp at 27 C, the figure of the 10 us ramp.
* with the 10 us ramp followed by a drop to 0 V for 10 us and a return, both edges 1 us, a
  Q2 peak of 2.12 V at 2.2 V and 27 C.

The row's own corners, ss_cold and ff_hot, were not run with these edges. The documents
now name the two ramps that the row covers.

Operating point at slow transistors with fast passives
------------------------------------------------------

``make crossings`` runs the short benches at eight crossings on the schematic. At ss MOS with
HBT wcs and res and cap bcs, at 100 C, the operating point of the S-parameter and stability
benches failed: gmin and source stepping did not converge, and ngspice's transient fallback
stopped on "timestep too small". The log shows VBIC's self-heating limiter receiving NaN
during the Newton iterations. More iterations and more gmin and source steps did not help,
and neither did gear integration for the fallback. The bias and psrr benches, which start
from a supply ramp, worked at that point (Ic1 5.63 mA, supply rejection 41.9 dB).

With ngspice's default reltol of 1e-3 in place of the configuration's 1e-4, the operating
point converges at once, and a junction gmin of 1e-12 does as well. We kept the gmin of
1e-15 that the cold start-up needs and set reltol back to 1e-3 in the two small-signal
decks only. At that crossing and 100 C, S21 is now 19.07 dB, S11 -14.87 dB and K 2.05 at no
emitter return (signoff sim, crossing corner, schematic). The figures at -40 and 27 C did
not move in the fifth digit.

Supply rejection of the extracted core
--------------------------------------

On the extraction the supply rejection at ff_hot and -40 C was 30.56 dB, against 38.3 dB on
the schematic (signoff run, psrr bench), so the row was met with 0.6 dB to spare. The loss
grew above 10 MHz (33.2, 35.3, 30.6, 30.8 and 33.3 dB at 1, 3, 10, 30 and 100 MHz), which
pointed at coupling from the supply wiring. A first guess, 152 fF from VDDB to the drain of
the base bias's output PMOS, was cut to 51 fF by a re-routed mirror and moved the worst tone
by 0.03 dB, so that re-route was not kept.

We then ran scratch copies of the extracted netlist on the 10 MHz tone alone at ff_hot and
-40 C, each with some capacitances taken out. Without every coupling capacitance the figure
was 53.8 dB, and without the capacitances to the supplies 39.9 dB. Six small ones decide it.
VDD ran beside BIAS (0.47 fF) and VDDB beside MIRROR (0.98 fF), and the VDDB feed from the
rail filter crossed under BIAS, QBASE and MIRROR on Metal3 (0.50, 0.69 fF and part of the
MIRROR figure). Without these six the extraction gave 39.2 dB, and with only these six
kept it gave 30.9 dB. The large pairs, such as GATEP to VDDB (3.06 pF), each moved the
figure by less than 0.2 dB. So little capacitance matters because the input device's
current follows its base voltage over VT.

The tracks now run VDD, VDDB and VSS beside the rail filter, then the bias nets, and the
base bias's VDDB pin crosses the bias tracks on TopMetal2. A crossing on Metal5 still left
about 0.4 fF on each bias track. The six pairs are now 0.21 fF at most, and at ff_hot and
-40 C the tones give 34.97, 44.27, 39.38, 40.17 and 53.75 dB (signoff sim, psrr bench, on the
extraction). The lowest tone is now 1 MHz, where scratch runs place most of the remaining
3.4 dB gap to the schematic inside the base bias (GATEP's 40 fF to VSS and couplings among
its own nodes), which we left as it is.

Model transistor fit at ff_hot
------------------------------

The first model bench fitted rb, Cpi, Cmu and Ccs of each cascode device to its simulated Y
parameters at the band centre. At ff_hot the fit for Q2 missed by 1.5 %, since Re Y11 barely
moves with rb there and the step ran rb away. rb is now taken from the device itself (the
model card's extrinsic base resistance plus 1/gx at the operating point), and only the three
capacitances are fitted, to Im Y11, Im Y12 and Im Y22; Ccs may come out slightly negative
because the device splits its base-collector capacitance between inner and outer base. The
bench prints how far the hybrid-pi's Y21 and Re Y11 then lie from the device's (up to 2.5 %
and 15.6 %, both at ss_cold, model bench of the release run), and the gain agrees with the
transistor S21 within 0.15 dB at every corner.

Band states below their bands and an output network that was not a match
------------------------------------------------------------------------

On the extracted core at tt the S21 peaks sat at 3.23 GHz (BAND low) and 3.36 GHz (BAND
high), so each band lost its gain toward the upper edge (flatness 1.01 dB), and S22 was
-6.8 dB at worst in band. Cs (0.5 pF) and Lsh (4 nH) had been sized to resonate at the band
centres. They presented about 166 ohm to a tank of about 300 ohm, and their 0.5 pF loaded
the tank as well. The switched branch moved the peak by only 0.13 GHz, because the off
switch keeps part of Csw in the tank.

We sized the output network as an L match at 3.6 GHz and the bank around it, in scratch
copies of the extracted sparam runs with the sizes patched (about 80 runs). Cs is now
15.5 um (0.36 pF) with Lsh 2.2 nH. A larger Lsh, as first planned, gave a worse S22 in the
low band. Cfix went from 14.5 to 11.4 um and Csw from 9.5 to 10.5 um, with an 80 um switch
for a branch Q of 11.6. Cfix and Csw were set so that cap wcs and bcs lose the same gain in
each band (lowest S21 17.42 and 17.40 dB low, 18.04 and 17.97 dB high, with only the cap corner moved from tt). On the redrawn
and re-extracted core at tt the peaks are at 3.506 and 3.716 GHz, the flatness is 0.29 dB
and S22 is -12.53 dB (`signoff sim signoff/lna.toml sparam`).

The supply decoupling is part of the tank. Holding VDD with 1 uF at the pins moved the low
peak from 3.506 to 3.427 GHz, because the 24 pF decoupling and the 1 nH supply lead add
about -2 ohm in series with Ld. The model had tied Ld to ground and read 0.84 dB too much
gain at ff_hot after the change.

Tank return through the supply lead
-----------------------------------

Ld's cold end sat on VDD together with the core's 24 pF of MIM decoupling, so the tank
returned through that decoupling in series with whatever inductance fed the supply. Every
bench fed the supply through 1 nH, where the pair resonates near 1 GHz and the return looks
like a short at 3.6 GHz. With a short lead the pair resonates in band (81 pH gives 3.6 GHz)
and puts several ohms of reactance and loss in series with Ld. On the extracted core of
commit b574906 at tt, scratch copies of the sparam bench with the supply inductance swept gave:

.. list-table::
   :header-rows: 1

   * - Lead
     - Peaks, before
     - Lowest S21, before
     - Peaks, after
     - Lowest S21, after
   * - 0.03 nH
     - 3.406, 3.617 GHz
     - 18.00, 18.57 dB
     - 3.501, 3.711 GHz
     - 18.46, 18.87 dB
   * - 0.1 nH
     - 3.755, 3.905 GHz
     - 14.80, 16.12 dB
     - 3.503, 3.713 GHz
     - 18.44, 18.86 dB
   * - 0.3 nH
     - 3.531, 3.736 GHz
     - 18.25, 18.73 dB
     - 3.507, 3.717 GHz
     - 18.45, 18.87 dB
   * - 1 nH
     - 3.506, 3.716 GHz
     - 18.58, 18.96 dB
     - 3.504, 3.714 GHz
     - 18.58, 18.97 dB
   * - 3 nH
     - 3.501, 3.712 GHz
     - 18.64, 19.00 dB
     - 3.500, 3.711 GHz
     - 18.64, 19.01 dB

Each pair is BAND low, then BAND high. At 0.1 nH the low state peaked above its own band,
with flatness 1.31 dB and S22 -7.99 dB.

We gave the tank a supply of its own. VTANK carries Ld's cold end, the tank bank's supply
and the 24 pF, and a 10 ohm rsil feeds it from VDD. The resistor damps the decoupling
against any lead, and the decoupling now sits at the point the tank returns to. No MIM was
added. In the same scratch runs 5 ohm left the lowest S21 at 18.22 to 18.64 dB with the
low peak moving by 16 MHz over the leads, and 20 ohm held the peaks within 2 MHz but dropped
more than 100 mV, which the VCE window at 2.0 V cannot spare (the lowest HBT VCE with slow
parts at 2.0 V and 100 C was 0.56 V in the record of ``make crossings``). We took 10 ohm, which drops 50 to 65 mV. The "after" figures
are ``make supply-sweep`` of commit 93f2874, which also covers 0.01 to 3 nH at ss_cold and
ff_hot. At each of the three corners both peaks move by 7 MHz at most over the whole range.

The benches now feed the supply through 0.03, 0.1, 0.3 and 1 nH, each with 0.5 ohm, and the
sparam, stability and noise rows take the worst.

Stability with a shared ground lead
-----------------------------------

Every testbench ties VSS, the coil returns and both 50 ohm ports to one node. On a die
shared with the baseband logic the LNA's ground may reach the board through an inductance
of its own. A scratch copy of the stability bench on the extracted core of commit eec853a
put the LNA's VSS (the core's VSS, Lsh, the Le return and the Q2 base return) on 0.1 nH to
the ground of the ports and the supply. At ff_hot, 2.4 V and -40 C with no emitter return,
K fell to 0.29 at 3.24 GHz (BAND low, 0.03 nH supply lead) and to 0.35 at 3.35 GHz in the
high state. With the 1 nH supply lead it was 1.06 (BAND low) and 0.71 (BAND high, at
20 GHz). That inductance is common to the input loop through Le and to the output loop
through Lsh and the load, which is the likely path of the feedback. No run separated the input
and output paths.

We changed no circuit. Every row was proved with one common ground, so the datasheet states
it as a condition of use. A die ground with an inductance of its own would need a design of
its own, and none was tried.

Model S21 peak above the transistor's
-------------------------------------

With Q2's output capacitance taken from its operating point, the model's S21 peak still lay
0.49 to 0.57 % above the transistor's at tt, in both band states and at every supply lead.
Driven by a current at TANK with the source at rest, the extracted core and the model gave
the same tank. Each branch at TANK agreed within 1.2 fF, and both impedances crossed zero
phase at the same frequency. The difference lay in the loss. The model held the tank bank
as one conductance and one capacitance per branch, taken at the band centre. The snubber
(50 ohm and 0.2 pF) and the on-switch behind Csw are resistors in series with capacitors,
whose conductance grows with the square of the frequency, so the constant conductance was
too large below the centre and too small above it and tilted the peak upward. The model
bench now makes every net of the bank a node of the model, with the branches between them
taken from the extracted devices and wiring. The peaks then agree within 0.035 % (BAND low)
and 0.011 % (BAND high) at tt, model bench on the extraction.
