"""Third-order intermodulation of a network whose nonlinear currents share one control voltage.

Each nonlinear current is a power series in the control voltage v, i = c1 v + c2 v^2 + c3 v^3,
and its linear part is already in the network. For two tones of EMF amplitude A at w1 and w2,
with a = H1(w1) A and b = H1(w2) A the control voltages of the tones, the second-order control
voltage at w1 - w2 is S(w1 - w2) a b* and at 2 w1 it is S(2 w1) a^2 / 2, where
S(w) = sum over sources m of Z_m(w) c2_m(w) and Z_m is the control voltage per unit current of
source m. Source n then carries at 2 w1 - w2 the current

    i3_n = a^2 b* [3/4 c3_n + c2_n (S(w1 - w2) + S(2 w1) / 2)]

and the output is sum over n of T_n i3_n, where T_n is the output per unit current of source n.
IIP3 is the EMF amplitude at which that output equals the output of the tone at w1.
"""

import math

import numpy as np


class Stage:
    """What the IIP3 needs of a network at one frequency.

    network: model.network.Network. source: (a, b) nodes and the Norton current that one volt of
    EMF drives. control: (positive, negative) nodes of v. output: (positive, negative) nodes.
    sources: list of (a, b, coefficients), coefficients being c1, c2, c3 at this frequency.
    """

    def __init__(self, network, source, control, output, sources):
        self.network = network
        self.source = source
        self.control = control
        self.output = output
        self.sources = sources

    def _response(self, a, b, current):
        voltages = self.network.solve(self.network.injection(a, b, current))
        return (self.network.voltage(voltages, *self.control),
                self.network.voltage(voltages, *self.output))

    def input_transfer(self):
        a, b, current = self.source
        return self._response(a, b, current)

    def source_transfers(self):
        return [self._response(a, b, 1.0) for a, b, _ in self.sources]


def second_order(stage, negative=False):
    """S(w): second-order control voltage per unit product of the control amplitudes."""
    total = 0j
    for (to_control, _), (_, _, coefficients) in zip(stage.source_transfers(), stage.sources):
        total += to_control * coefficients[1]
    return total.conjugate() if negative else total


def iip3_amplitude(build, f1, f2):
    """EMF amplitude (V) of IIP3 on the side 2 f1 - f2, compared with the tone at f1.

    build(frequency) returns a Stage; a negative frequency is never asked for, because
    the response at -w is the conjugate of that at w.
    """
    fundamental = build(f1)
    second = build(f2)
    h1_f1, out_f1 = fundamental.input_transfer()
    h1_f2, _ = second.input_transfer()

    difference = f1 - f2
    s_difference = second_order(build(abs(difference)), negative=difference < 0)
    s_double = second_order(build(2 * f1))

    product = build(2 * f1 - f2)
    output = 0j
    for (_, to_output), (_, _, coefficients) in zip(product.source_transfers(), product.sources):
        epsilon = 0.75 * coefficients[2] + coefficients[1] * (s_difference + s_double / 2)
        output += to_output * epsilon
    third = output * h1_f1 ** 2 * np.conj(h1_f2)
    if third == 0:
        raise ValueError("no third-order output: the network has no nonlinear source")
    return math.sqrt(abs(out_f1) / abs(third))


def available_dbm(amplitude, resistance):
    """Power a source of EMF amplitude delivers into a matched load."""
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def iip3_dbm(build, f1, f2, resistance):
    """IIP3 of both sides, the lower figure, in dBm available."""
    lower = available_dbm(iip3_amplitude(build, f1, f2), resistance)
    upper = available_dbm(iip3_amplitude(build, f2, f1), resistance)
    return min(lower, upper), lower, upper


def exponential_series(gm, slope_voltage):
    """c1, c2, c3 of i = I exp(v / slope_voltage) about its bias, with gm = I / slope_voltage."""
    return (gm, gm / (2 * slope_voltage), gm / (6 * slope_voltage ** 2))
