"""Nodal analysis of a small-signal network at one frequency, with its noise."""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
GROUND = "0"


class NetworkError(Exception):
    pass


class Network:
    """Admittances, transconductances and noise currents between named nodes.

    Every current source points from node a to node b through the source: it takes
    the current out of a and delivers it to b.
    """

    def __init__(self, nodes):
        self.nodes = list(nodes)
        if GROUND in self.nodes or len(set(self.nodes)) != len(self.nodes):
            raise NetworkError("nodes must be unique and must not include ground")
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        self.noise = []

    def _position(self, node):
        if node == GROUND:
            return None
        if node not in self.index:
            raise NetworkError(f"no node called {node!r}")
        return self.index[node]

    def admittance(self, a, b, value):
        i, j = self._position(a), self._position(b)
        if i is not None:
            self.matrix[i, i] += value
        if j is not None:
            self.matrix[j, j] += value
        if i is not None and j is not None:
            self.matrix[i, j] -= value
            self.matrix[j, i] -= value

    def impedance(self, a, b, value):
        if value == 0:
            raise NetworkError(f"zero impedance between {a} and {b}; merge the nodes instead")
        self.admittance(a, b, 1 / value)

    def transconductance(self, a, b, positive, negative, value):
        """Current value * (v(positive) - v(negative)) from a to b."""
        rows = [(self._position(a), 1), (self._position(b), -1)]
        columns = [(self._position(positive), 1), (self._position(negative), -1)]
        for row, row_sign in rows:
            for column, column_sign in columns:
                if row is not None and column is not None:
                    self.matrix[row, column] += row_sign * column_sign * value

    def noise_current(self, a, b, density, name):
        """Uncorrelated noise current between a and b, in A^2/Hz."""
        if density < 0 or not np.isfinite(density):
            raise NetworkError(f"noise density of {name} is {density}")
        self.noise.append((name, a, b, density))

    def thermal(self, a, b, admittance, temperature, name):
        self.noise_current(a, b, 4 * BOLTZMANN * temperature * max(np.real(admittance), 0.0), name)

    def injection(self, a, b, current=1.0):
        vector = np.zeros(len(self.nodes), dtype=complex)
        i, j = self._position(a), self._position(b)
        if i is not None:
            vector[i] -= current
        if j is not None:
            vector[j] += current
        return vector

    def solve(self, vector):
        try:
            voltages = np.linalg.solve(self.matrix, vector)
        except np.linalg.LinAlgError as error:
            raise NetworkError(f"singular network: {error}") from None
        if not np.all(np.isfinite(voltages)):
            raise NetworkError("the network has no finite solution")
        return voltages

    def voltage(self, voltages, positive, negative=GROUND):
        result = 0j
        if positive != GROUND:
            result += voltages[self._position(positive)]
        if negative != GROUND:
            result -= voltages[self._position(negative)]
        return result

    def transfer(self, a, b, positive, negative=GROUND):
        """Voltage between positive and negative for a unit current from a to b."""
        return self.voltage(self.solve(self.injection(a, b)), positive, negative)

    def output_noise(self, positive, negative=GROUND):
        """Output noise voltage density (V^2/Hz) of every noise current, by name."""
        return {name: abs(self.transfer(a, b, positive, negative)) ** 2 * density
                for name, a, b, density in self.noise}


def noise_factor(contributions, source):
    """Total output noise over the part that the source resistance makes."""
    if source not in contributions:
        raise NetworkError(f"no noise contribution called {source!r}")
    reference = contributions[source]
    if reference <= 0:
        raise NetworkError("the source noise does not reach the output")
    return sum(contributions.values()) / reference


def noise_figure_db(contributions, source):
    return 10 * np.log10(noise_factor(contributions, source))
