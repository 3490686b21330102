vce_peak, attempt 1: hv NMOS collector cascodes gated from a PMOS mirror leg
============================================================================

The row: the highest instantaneous collector-emitter voltage of every HBT during a 10 us and
a 1 ms supply ramp to 2.4 V, at ss_cold and ff_hot, -40 and 100 C, at most 1.6 V (the kit's
safe-operating check for npn13G2). Before the attempts it read 1.92 to 2.22 V on the
schematic, set by the delta-VBE core units and the cascode-gate copy of the base bias, whose
collectors sit at the rail at near-zero current until the reference starts.

Change
------

An hv NMOS cascode was put on the collector of each delta-VBE core unit and of the
cascode-gate copy, with one gate one VBE and one VGS above ground, fed by a leg of the PMOS
mirror.

Result
------

The peak collector-emitter voltage over both supply ramps fell to 1.51 V. The supply
rejection fell from 38.8 to 31.5 dB at tt and -40 C, and taking out either cascode alone did
not bring it back.

The figures are from signoff sim of the bias, psrr, sparam and noise testbenches on the
schematic at tt, ss_cold and ff_hot, before the core was drawn. The run folders were not
kept; the design failure notes (base-bias HBTs at the rail) hold the same figures.

Outcome
-------

Taken back for the supply rejection.
