Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each
finding below has its failing case, the fix taken into the design and the run that covers
it. Figures quoted in the failing cases are the reviewers' hand calculations and trial decks,
not results of this project. A second review of the plan added cases C1 to C3, and a review
of the first circuit added D1 to D6. A review of the drawn core added E1 to E6, a review
of the plan for band centring and the power-down mode added P1 to P5, and a review of the
centred bands added F1 to F5.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A beta-helper mirror stacks VBE(Qr) and VBE(follower), 1.53 V at tt and 1.68 V at
       ss and -40 C, above the 1.4 V VCE limit.
     - Superseded by R13. Qr is diode-connected, so its VCE is one VBE.
     - ``vce_max`` and ``vce_min`` rows, bias bench (every HBT)
   * - R2
     - blocker
     - A supply tone of 1 to 6 MHz moves VCE1 through the cascode base. Cmu1 injection and
       Q1 self-heating then give 17 to 26 dB on that path, where only the Early effect had
       been budgeted.
     - The cascode base divider is filtered to a pole near 27 kHz (5 kohm, 480 pF of
       cap_cmim over 0.7 nF of hv NMOS gate), and the supply rejection is measured in a
       transient.
     - ``supply_rejection`` row, psrr bench, run first at 3 MHz
   * - R3
     - major
     - The Q1 base current through the feed resistor cuts Ic1 to 1.0 to 1.6 mA at ss and
       -40 C, below the start-up row.
     - N R_f in the Qr base, same rppd width as R_f, Qr and Q1 at the same current density.
     - ``startup`` row at every corner, bias bench prints ``ic1_ma``
   * - R4
     - major
     - A beta-helper loop has about 74 dB of gain with poles near 7 to 9 GHz and
       oscillates, and a stepped transient with gear integration can hide it.
     - The loop is gone with R13. Two local loops remain, the delta-VBE reference and the
       Qr diode connection through 10 R_f. Both are shown stable by an AC loop-gain run with
       each loop opened at a gate or base and its load kept on the return side.
     - ``make blocks`` (loop-gain deck of the base bias)
   * - R5
     - major
     - The noise bench held its source at circuit temperature, so F - 1 read low by 290/T,
       and the load noise was counted.
     - Source resistor at 290 K (``dtemp`` set to 290 K minus the circuit temperature),
       noiseless load, NF from the input-referred noise against 4kT0Rs.
     - ``noise_figure`` rows, NF test on a resistor-only network at 27 C and 100 C
   * - R6
     - major
     - cap wcs and bcs move each band state's resonance out of its band, 1.5 to 1.8 dB of
       extra loss at the far band edge.
     - Loaded tank Q of about 4, each state centred in its band at typical.
     - ``s21`` row at ss_cold and ff_hot, both band states
   * - R7
     - major
     - With Lb of 3.3 nH and no Cex the input Q makes IIP3 about -14 dBm.
     - Cex of 0.4 pF, Lb of 3.0 nH.
     - ``make iip3`` (two-tone transient), later the model's IIP3 rows
   * - R8
     - major
     - A 1 ms ramp followed by a 3.5 GHz tone at fine steps needs about 7.6e7 steps.
     - tran uses the 10 us ramp, the tone starts at 30 us, TMAX is set and a pulse source
       forces fine steps in the RF window only. The core carries 24 pF of supply
       decoupling.
     - ``function_tt`` and ``function`` rows, point count printed by the tran bench
   * - R9
     - minor
     - rppd at res bcs takes a 1.00 kohm feedback resistor below 1 kohm, and its noise
       refers through Lb.
     - The feedback resistor is drawn at about 5 kohm.
     - ``noise_figure`` rows
   * - R10
     - minor
     - The rejection threshold was taken at 2.2 V and 27 C only.
     - The row is measured at every corner and at -40, 27 and 100 C.
     - ``supply_rejection`` row at ff_hot and -40 C
   * - R11
     - minor
     - One Qr instance against four Q1 instances gives about 11 % spread in Ic1, because
       the kit draws mismatch once per instance.
     - Qr is two unit instances.
     - ``s21_mismatch`` and ``s11_mismatch`` rows
   * - R12
     - minor
     - The plan's VBE table was off.
     - Table corrected, VCE read from the supply-ramp transient.
     - ``vce_min`` row at 2.0 V and -40 C
   * - R13
     - blocker
     - Any emitter follower stacked on the reference current source leaves the PMOS 0.24 to
       0.30 V at ss_cold, where its output resistance cannot give the supply rejection.
     - One VBE in the reference stack, a diode-connected Qr fed by a long-channel
       sg13_hv_pmos with a cascode. The follower is left out (see the design failure notes).
     - ``supply_rejection`` row at ss_cold, bias bench at 2.0 V and -40 C
   * - R14
     - blocker
     - The OUT-to-IN feedback encloses the tank and the output high-pass and turns
       regenerative below the band with 1 kohm.
     - The feedback resistor is set from a K and mu sweep from 0.1 to 6 GHz.
     - ``k_factor`` and ``b1`` rows, ``make feedback-sweep``
   * - R15
     - major
     - 0.1 nH in the Q2 base return drives K below 1 near 18 GHz, and neither the cap_cmim
       model nor a capacitance-only extraction holds it.
     - lna.spice carries 0.1 nH estimates for the Q1 emitter ground and the Q2 base return,
       and the tank has a 50 ohm, 0.2 pF snubber.
     - ``k_factor`` and ``b1`` rows, ``make inductance-sweep``
   * - R16
     - blocker
     - An .ac supply-rejection bench passes a failing design, because ngspice's VBIC gives
       the self-heating term the wrong sign in small-signal analysis.
     - The psrr bench is a transient with tones at 1, 3, 10, 30 and 100 MHz.
     - ``supply_rejection`` row
   * - C1
     - major
     - Slow HBTs at 2.4 V and 100 C draw the most Q2 base current through the cascode-base
       divider. VCE1 falls and VCE2 rises towards 1.5 V, and no locked row runs slow parts
       at 2.4 V and 100 C.
     - The divider's Thevenin resistance is about 5 kohm, and the project's own row
       ``vce_max_slow_hot`` holds VCE at ss, HBT wcs, 2.4 V and 100 C.
     - ``vce_max_slow_hot`` row, bias bench
   * - C2
     - major
     - No configuration holds the extracted core to the S21, S11 and noise rows. Layout
       capacitance of 50 fF on the tank would cost about 1 dB at the band edge while the
       schematic rows still pass.
     - The schematic keeps its wire loads. A configuration of kind analog for the
       extracted core comes with the drawn core and is listed as open until then.
     - open item ``extracted_configuration``
   * - C3
     - major
     - The Q2 base decoupling returned to the shared VSS, so the Q2 base-return inductance
       could not be placed in lna.spice without also carrying the snubber, switch and
       supply-decoupling currents.
     - The cascode-base decoupling has its own ground port (CGND) through cascode_bias and
       lna_core, and lna.spice returns it to ground through the 0.1 nH estimate.
     - ``k_factor`` and ``b1`` rows, ``make inductance-sweep``
   * - D1
     - blocker
     - At ff_hot and -40 C K was 1.08 with 0.1 nH in the Q1 emitter return, 0.81 with
       0.05 nH and 0.49 with none. A capacitance extraction holds no inductance, so the
       extracted run could not see a shorter return.
     - The stated emitter coil is 0.2 nH and carries the degeneration, and the return is an
       uncertain 0 to 0.1 nH on top. The feedback resistor went to about 6.5 kohm, Cex to
       0.5 pF and Lb to 2.85 nH. K is 1.64 at worst with no return (schematic).
     - ``k_factor_return`` and ``b1_return`` rows (stability bench, return at 0 and
       0.1 nH), ``make inductance-sweep`` at ff_hot and -40 C
   * - D2
     - major
     - At every power-up the cascode base lagged the supply by about 6 us, so VCE2 peaked at
       2.12 V at ss, 2.4 V and 100 C, above the kit's 1.6 V safe-operating check. The
       delta-VBE core and the cascode-gate copy of the base bias reached 2.2 V too, since
       their collectors sat at the rail while the reference was off.
     - The cascode base is fed through a two-pole filter with a ramp lag of about 2.5 us.
       Q1 and Q2 peak at 1.50 V or less over the 10 us and 1 ms ramps. A 1 us ramp takes
       Q2 above 1.6 V. The base-bias core and copy still reach about 2.2 V while the
       reference is off. Four fixes each lost another row, so the row is open (see the
       design failure notes).
     - ``vce_peak`` row (bias bench, every HBT over the 10 us and 1 ms ramps, ss and ff at
       2.4 V, -40 and 100 C)
   * - D3
     - blocker
     - About 371,000 um2 of MIM, twice the kit's MIM.gR for a whole chip.
     - The cascode-base filter, the rail filter and part of the bias decoupling are hv NMOS
       gate. Tracking is kept at 0.72 of the rail through a 4.5 kohm divider, and the base
       current of Q2 is compensated by a base resistor on the divider diode. The drawn core
       holds about 37,000 um2 of MIM, a fifth of MIM.gR.
     - DRC of the drawn core, MIM area in the README
   * - D4
     - minor
     - Comments and documents disagreed with the devices and runs (feedback resistor value,
       cascode-base tracking, mismatch sample count).
     - Each size comment and figure was brought in line with its device and run.
     - reading
   * - D5
     - minor
     - At ss, 2.0 V and 100 C the cascode-gate copy sat at 0.40 V with its base-collector
       junction forward-biased by 0.31 V, and the PMOS cascode had 60 mV over VDSAT.
     - The cascode-gate diode has the length of the PMOS cascode, so the output device's VDS
       follows its VDSAT, and the core current is 35 uA with a 15 times output copy. The copy
       now sits at 0.56 V and the cascode has 0.23 V over VDSAT at that point.
     - ``make crossings`` (slow_hot_low)
   * - D6
     - minor
     - S22 was -6.8 dB at tt and -3.0 dB at ff_hot and -40 C.
     - The output series capacitor is 0.5 pF and the shunt coil 4 nH. S22 is -6.9 dB at tt
       and -5.7 dB at worst, still above the -10 dB stretch goal.
     - ``s22_stretch`` row (printed, gates nothing)
   * - E1
     - major
     - Neither band state was centred. At tt on the extraction the S21 peaks sat at 3.23 GHz
       (BAND low) and 3.36 GHz (BAND high), the switch moved the peak by 0.13 GHz where
       0.2 GHz was needed, and the flatness was 1.008 dB, so the stretch row missed.
     - Cfix 11.4 um, Csw 10.5 um with an 80 um switch (branch Q 11.6 at tt), each state
       centred for equal loss at cap wcs and bcs. The peaks are at 3.506 and 3.716 GHz and
       the flatness is 0.29 dB at tt on the extraction.
     - own rows ``s21_peak_low`` and ``s21_peak_high`` (sparam bench, peak over 3.0 to
       4.2 GHz), ``flatness_stretch``, ``s21`` at ss_cold and ff_hot
   * - E2
     - major
     - S22 was -5.4 dB in band at tt. Cs and Lsh were series-resonant at 3.56 GHz and
       presented about 166 ohm to a tank of about 280 ohm.
     - Cs 0.36 pF and Lsh 2.2 nH, an L match at 3.6 GHz from the lighter-loaded tank. S22 is
       -12.5 dB at tt on the extraction and about -6 dB at ff_hot, where cap bcs moves the
       tank.
     - ``s22_stretch`` row at every corner, ``k_factor``, ``b1``, ``k_factor_return`` and
       ``b1_return`` rows, ``make inductance-sweep`` and ``make feedback-sweep``
   * - E3
     - major
     - Supply rejection on the extraction was 30.56 dB at ff_hot, -40 C and 10 MHz, where
       the schematic gave 38.3 dB, and the cause was not named.
     - Scratch runs of the extracted netlist named six capacitances of 0.5 to 1 fF from VDD and
       VDDB onto BIAS, MIRROR and QBASE, where the supply tracks ran beside and under the
       bias tracks. The supplies now run beside the rail filter with VSS between them and the
       bias tracks, and VDDB crosses on TopMetal2. The worst figure is 34.97 dB (ff_hot,
       -40 C, 1 MHz).
     - ``supply_rejection`` row on the extraction, per-tone figures in the design failure
       notes
   * - E4
     - major
     - A new user's ``make sim`` on a fresh clone failed, because the configuration reads
       build/gds/lna_core.gds and sim did not build it.
     - ``make sim`` depends on the layout, and the README's set-up is ``make sim`` and
       ``make test``.
     - both commands on a fresh clone, and ``.ci/run`` calls ``make test``
   * - E5
     - minor
     - The supply-rejection measurement accepted a record cut one period after the tone
       started.
     - The psrr bench records from the tone's start, and a record shorter than one settling
       and two measured periods fails with its length and what it needs.
     - short tests of the cut record at 1 and 100 MHz
   * - E6
     - minor
     - The pending text said that Magic's MIM.e flags the corners of every cmim PCell. On a
       lone PCell it flags whole plate edges.
     - The pending text says that a 0.25 um strip along each side of the plate is flagged.
     - reading, and Magic's drc(full) on a lone 15.5 um cmim PCell
   * - P1
     - blocker
     - With the cascode base held while Q1 is off, VCE1 settles at up to 1.76 V at ff, 2.4 V
       and 100 C, and the BIAS edge at wake-up lifts it further.
     - Part of the power-down mode, not built yet.
     - listed in signoff/pending
   * - P2
     - major
     - An npn emitter follower for CASC has no headroom.
     - Part of the power-down mode, not built yet.
     - listed in signoff/pending
   * - P3
     - major
     - GATEP cannot be held in power-down, and the first wake-up after a ramp starts cold.
     - Part of the power-down mode, not built yet.
     - listed in signoff/pending
   * - P4
     - minor
     - Resonating the output network at the band centres cannot meet the S22 budget.
     - Covered with E2.
     - ``s22_stretch`` row at every corner
   * - P5
     - minor
     - Stopping only the reference turns the LNA off too slowly.
     - Part of the power-down mode, not built yet.
     - listed in signoff/pending
   * - F1
     - major
     - The 24 pF supply decoupling resonates in band with a short supply lead (3.6 GHz at
       81 pH) and sits in series with the tank. On the extracted core at tt and 0.1 nH the
       low state peaked at 3.75 GHz and the lowest S21 fell to 14.80 dB.
     - Ld's cold end, the tank bank's supply and the 24 pF moved to VTANK, fed from VDD
       through 10 ohm of rsil (design failure notes, tank return through the supply lead).
     - ``s21``, ``s11``, ``flatness``, ``s22_stretch``, ``k_factor``, ``b1``,
       ``k_factor_return``, ``b1_return`` and ``noise`` rows over supply leads of 0.03, 0.1,
       0.3 and 1 nH; ``make supply-sweep`` from 0.01 to 3 nH at tt, ss_cold and ff_hot;
       ``make inductance-sweep`` over the emitter return and the same leads
   * - F2
     - minor
     - The model's tank resonated 0.9 % high, with Q2's output capacitance fitted at
       13.6 fF against 25.0 fF on the extraction.
     - Q2's output capacitance is taken from its operating point and the fit keeps the rest.
       That left the peaks 0.49 to 0.57 % high, and the remainder was the tank bank's loss,
       held at its band-centre value. Every net of the bank is now a node of the model
       (design failure notes, model S21 peak above the transistor's).
     - own rows ``model_peak_low`` and ``model_peak_high`` (0.3 % at most, every corner,
       the worse supply lead)
   * - F3
     - minor
     - The model read Q1's re, rbx and rcx at 27 C at every temperature.
     - Both cascode devices' re, rbx and rcx follow the card's temperature law at their own
       temperature, self-heating included.
     - model bench at ss_cold (-40 C) and ff_hot (100 C) against the sparam and noise
       benches at band centre, in the datasheet (model and transistors)
   * - F4
     - minor
     - The records of ``make crossings`` and ``make npn-sweep`` predated the resized tank.
     - Both were rerun, and every characterisation record now names its command, commit
       and uncommitted changes.
     - the head lines of characterise/crossings.txt and characterise/npn_sweep.txt,
       tests/test_records.py
   * - F5
     - minor
     - A rule-script test failed under load and passed alone.
     - Not reproduced here. Three runs of the test at a load of about 24 on eight cores and
       three with the test pinned to one core beside eight busy loops passed in 60 to 640 s.
       The only part of the tests that depended on time was the 300 s limit on each KLayout
       run in the module set-up, and a time-out there fails the whole module as one error.
       Every subprocess of the tests now runs without a time limit, and CI's own limit
       still ends a hung run.
     - tests/test_rule_scripts.py, run on a loaded machine as above
