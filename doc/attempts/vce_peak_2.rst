vce_peak, attempt 2: the gate stack fed from the rail through rhigh, wide diode NMOS
====================================================================================

The row: the highest instantaneous collector-emitter voltage of every HBT during a 10 us and
a 1 ms supply ramp to 2.4 V, at ss_cold and ff_hot, -40 and 100 C, at most 1.6 V (the kit's
safe-operating check for npn13G2). Before the attempts it read 1.92 to 2.22 V on the
schematic, set by the delta-VBE core units and the cascode-gate copy of the base bias, whose
collectors sit at the rail at near-zero current until the reference starts.

Change
------

The same cascodes, with the gate stack fed from the rail through 140 kohm of rhigh and a
wide diode-connected NMOS.

Result
------

The supply rejection rose to 40.9 dB, but the core units sat at 0.34 V
collector-emitter at ss, 2.0 V and 100 C, below the 0.5 V that the vce_min row asks of every
HBT at the low supply.

The figures are from signoff sim of the bias, psrr, sparam and noise testbenches on the
schematic at tt, ss_cold and ff_hot, before the core was drawn. The run folders were not
kept; the design failure notes (base-bias HBTs at the rail) hold the same figures.

Outcome
-------

Taken back for the collector-emitter headroom at the slow, hot, low-supply point.
