vce_peak, attempt 3: the gate stack with a narrow diode NMOS
============================================================

The row: the highest instantaneous collector-emitter voltage of every HBT during a 10 us and
a 1 ms supply ramp to 2.4 V, at ss_cold and ff_hot, -40 and 100 C, at most 1.6 V (the kit's
safe-operating check for npn13G2). Before the attempts it read 1.92 to 2.22 V on the
schematic, set by the delta-VBE core units and the cascode-gate copy of the base bias, whose
collectors sit at the rail at near-zero current until the reference starts.

Change
------

The same gate stack with a narrow diode-connected NMOS.

Result
------

Peak 1.51 V, supply rejection 38.3 dB, core units at 0.51 V at ss, 2.0 V and 100 C, and
every bias and mismatch row met. The operating point then failed at ss_cold at 27 and 100 C
in the S-parameter and noise testbenches, which start from .op. Neither more iterations nor
one gate stack for each cascode made it converge at every corner.

The figures are from signoff sim of the bias, psrr, sparam and noise testbenches on the
schematic at tt, ss_cold and ff_hot, before the core was drawn. The run folders were not
kept; the design failure notes (base-bias HBTs at the rail) hold the same figures.

Outcome
-------

Taken back for the lost operating point. The S-parameter testbench has since taken
ngspice's default reltol for its operating point (design failure notes, operating point at
slow transistors with fast passives), which was not tried on this circuit.
