# ==============================================================================
# smallsignal.py   Linear nodal model for the sizer's transfer and noise
# ==============================================================================

import math

import numpy as np


class ModelError(ValueError):
    pass


class Network:
    """Conductances, capacitances, transconductances and noise currents.

    Nodes named in `fixed` carry a known small-signal voltage (0 for supplies
    and the analog ground, 1 for a stimulus); every other node is solved.
    """

    def __init__(self, fixed):
        self.fixed = dict(fixed)
        self.nodes = []
        self.conductances = []
        self.capacitances = []
        self.transconductances = []
        self.sources = []

    def node(self, name):
        if name in self.fixed:
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def conductance(self, a, b, value):
        self.conductances.append((a, b, value))
        self.node(a), self.node(b)

    def resistor(self, a, b, ohms, noise_kt=None, label=None):
        if ohms <= 0:
            raise ModelError(f"resistor {label or (a, b)} of {ohms} Ohm")
        self.conductance(a, b, 1 / ohms)
        if noise_kt is not None:
            self.noise(a, b, 4 * noise_kt / ohms, label)

    def capacitor(self, a, b, farads):
        self.capacitances.append((a, b, farads))
        self.node(a), self.node(b)

    def transconductance(self, out_a, out_b, in_a, in_b, value):
        """Current value * (v(in_a) - v(in_b)) flowing from out_a to out_b."""
        self.transconductances.append((out_a, out_b, in_a, in_b, value))
        for name in (out_a, out_b, in_a, in_b):
            self.node(name)

    def noise(self, a, b, density, label):
        """A noise current of `density` A^2/Hz between a and b."""
        self.sources.append((a, b, density, label))
        self.node(a), self.node(b)

    def mos(self, name, drain, gate, source, point, noise_kt=None):
        self.transconductance(drain, source, gate, source, point["gm"])
        self.conductance(drain, source, point["gds"])
        self.capacitor(gate, source, point["cgg"])
        if noise_kt is not None:
            self.noise(drain, source, 4 * noise_kt * point["gamma"] * point["gm"], name)

    # --------------------------------------------------------------------------
    # Solution
    # --------------------------------------------------------------------------

    def _stamp(self, matrix, known, a, b, value):
        for row, column, sign in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
            self._place(matrix, known, row, column, sign * value)

    def _place(self, matrix, known, row, column, value):
        r = self.node(row)
        if r is None:
            return
        c = self.node(column)
        if c is None:
            known[r] -= value * self.fixed[column]
        else:
            matrix[r, c] += value

    def solve(self, frequencies):
        """Node voltages for the fixed stimulus, and for a unit of each noise source.

        Returns (signal, noise): signal[node] is an array over frequency, and
        noise[index][node] the transfer from the current of source index in V/A.
        """
        size = len(self.nodes)
        frequencies = np.asarray(frequencies, dtype=float)
        signal = np.zeros((len(frequencies), size), dtype=complex)
        noise = np.zeros((len(frequencies), len(self.sources), size), dtype=complex)

        for index, frequency in enumerate(frequencies):
            omega = 2 * math.pi * frequency
            matrix = np.zeros((size, size), dtype=complex)
            known = np.zeros(size, dtype=complex)
            for a, b, value in self.conductances:
                self._stamp(matrix, known, a, b, value)
            for a, b, value in self.capacitances:
                self._stamp(matrix, known, a, b, 1j * omega * value)
            for out_a, out_b, in_a, in_b, value in self.transconductances:
                for row, sign_row in ((out_a, 1), (out_b, -1)):
                    for column, sign_column in ((in_a, 1), (in_b, -1)):
                        self._place(matrix, known, row, column, sign_row * sign_column * value)

            injected = np.zeros((size, len(self.sources)), dtype=complex)
            for column, (a, b, _, _) in enumerate(self.sources):
                for name, sign in ((a, -1), (b, 1)):
                    row = self.node(name)
                    if row is not None:
                        injected[row, column] += sign
            try:
                answer = np.linalg.solve(matrix, np.column_stack([known, injected]))
            except np.linalg.LinAlgError as error:
                raise ModelError(f"small-signal network is singular at {frequency:g} Hz") from error
            signal[index] = answer[:, 0]
            noise[index] = answer[:, 1:].T

        def voltages(values):
            table = {name: values[:, column] for column, name in enumerate(self.nodes)}
            for name, value in self.fixed.items():
                table[name] = np.full(len(frequencies), value, dtype=complex)
            return table

        return voltages(signal), [voltages(noise[:, column, :]) for column in range(len(self.sources))]

    def output_noise(self, frequencies, weights):
        """Integrated output noise power (V^2) of each source label.

        weights maps node names to their weight in the output, so
        {"OUT": 1} is v(OUT) and {"SUM": k, "OUT": -1} a weighted difference.
        """
        _, transfers = self.solve(frequencies)
        powers = {}
        for (_, _, density, label), nodes in zip(self.sources, transfers):
            response = sum(weight * nodes[node] for node, weight in weights.items())
            powers[label] = powers.get(label, 0.0) + density * integrate(frequencies, np.abs(response) ** 2)
        return powers


def integrate(frequencies, values):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequencies)))


def grid(start_hz, stop_hz, per_decade):
    decades = math.log10(stop_hz / start_hz)
    return np.logspace(math.log10(start_hz), math.log10(stop_hz), int(round(decades * per_decade)) + 1)
