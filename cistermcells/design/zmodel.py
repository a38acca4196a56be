import cmath
import math
from dataclasses import dataclass, field

import numpy

from . import paper
from .sizing import CLOCK, STANDARD

# Voltages are taken from each net's own reference (vcmi in the X/N domain, vcmo in the output
# domain), so both references read zero. A parasitic capacitor to a fixed level stays on its net in
# both phases, so the level drops out of every charge balance.
REFERENCES = ("vcmi", "vcmo", "vss")
INPUTS = ("vin", "voq", "vamp")
NETS = REFERENCES + INPUTS + ("x", "n", "out")

# SWITCH TABLES
# capacitor: ((plate a, plate b) in phase 1, (plate a, plate b) in phase 2)
GOC_TABLE = {
    "c1": (("vcmo", "vcmi"), ("vin", "n")),
    "cq": (("vcmo", "vcmi"), ("voq", "n")),
    "c3": (("vcmi", "vcmo"), ("n", "out")),
    "c2": (("x", "out"), ("n", "out")),
    "ch": (("x", "vcmi"), ("x", "n")),
    "cx": (("x", "vss"), ("x", "vss")),
    # goc_term ties N to vcmi in phase 1 (switch snr), which empties C_N every period
    "cn": (("vcmi", "vss"), ("n", "vss")),
}

CONVENTIONAL_TABLE = {
    "c1": (("vcmo", "vcmi"), ("vin", "x")),
    "cq": (("vcmo", "vcmi"), ("voq", "x")),
    "c3": (("vcmi", "vcmo"), ("x", "out")),
    "c2": (("x", "out"), ("x", "out")),
    "cx": (("x", "vss"), ("x", "vss")),
}


@dataclass(frozen=True)
class Cell:
    """A switch table with capacitor values; the amplifier drives out with gain * (vamp - x)."""

    table: dict
    capacitors: dict
    gain: float
    matrices: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if not (math.isfinite(self.gain) and self.gain > 0):
            raise ValueError(f"gain: {self.gain} is not a finite positive gain")
        unknown = set(self.capacitors) - set(self.table)
        missing = set(self.table) - set(self.capacitors)
        if unknown or missing:
            raise ValueError(f"capacitors: {sorted(unknown)} not in the switch table, {sorted(missing)} not given")
        for name, value in self.capacitors.items():
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"capacitors: {name} = {value} is not a finite capacitance of zero or more")
        object.__setattr__(self, "matrices", _period_map(self))

    def response(self, frequency, clock=CLOCK, source="vin"):
        """Output at the end of phase 2 over the source's phase-2 value, at z = exp(j w T)."""
        return self.transfer(cmath.exp(2j * math.pi * frequency / clock), source)

    def transfer(self, z, source="vin"):
        state, inputs, output, through = self.matrices
        column = INPUTS.index(source)
        size = len(state)
        return through[column] + output @ numpy.linalg.solve(z * numpy.eye(size) - state, inputs[:, column])

    def offset_gain(self):
        """Settled output shift per volt of vamp over vcmi, at zero input."""
        return self.transfer(1.0, "vamp").real

    def magnitude_error(self, frequency, standard=STANDARD, clock=CLOCK):
        z = cmath.exp(2j * math.pi * frequency / clock)
        return abs(self.transfer(z)) / abs(paper.ideal(standard, z)) - 1


def goc_cell(capacitors, gain, cx=0.0, cn=0.0, couplings=()):
    """couplings: (name, (net, net) in phase 1, (net, net) in phase 2, value), a capacitor each."""
    c = capacitors
    holding = c.c2 if c.ch is None else c.ch
    values = {"c1": c.c1, "cq": c.cq, "c3": c.c3, "c2": c.c2, "ch": holding, "cx": cx, "cn": cn}
    table = dict(GOC_TABLE)
    for name, first, second, value in couplings:
        if name in table:
            raise ValueError(f"couplings: {name} is already in the switch table")
        for pair in (first, second):
            unknown = [net for net in pair if net not in NETS]
            if len(pair) != 2 or unknown:
                raise ValueError(f"couplings: {name} joins {pair}, not two nets of {sorted(NETS)}")
        table[name] = (tuple(first), tuple(second))
        values[name] = value
    return Cell(table, values, gain)


def conventional_cell(capacitors, gain, cx=0.0):
    c = capacitors
    if c.ch is not None:
        raise ValueError("capacitors: the conventional cell has no holding capacitor")
    values = {"c1": c.c1, "cq": c.cq, "c3": c.c3, "c2": c.c2, "cx": cx}
    return Cell(CONVENTIONAL_TABLE, values, gain)


# CHARGE ANALYSIS
def _phase(cell, phase, charges, levels):
    """Settled net voltages of one phase from the charges left by the phase before."""
    connections = {name: cell.table[name][phase] for name in cell.table if cell.capacitors[name] > 0}
    fixed = dict(levels)
    nets = sorted({net for pair in connections.values() for net in pair if net not in fixed} | {"x", "out"})
    index = {net: k for k, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    right = numpy.zeros(len(nets))

    # charge held on each island
    for name, (a, b) in connections.items():
        value = cell.capacitors[name]
        for plate, other, sign in ((a, b, 1), (b, a, -1)):
            if plate in fixed or plate == "out":
                continue
            row = index[plate]
            matrix[row, row] += value
            if other in fixed:
                right[row] += value * fixed[other]
            else:
                matrix[row, index[other]] -= value
            right[row] += sign * charges[name]

    # amplifier
    row = index["out"]
    matrix[row, row] = 1.0
    matrix[row, index["x"]] = cell.gain
    right[row] = cell.gain * fixed["vamp"]

    if numpy.linalg.matrix_rank(matrix) < len(nets):
        raise ValueError(f"switch table: a net floats with no capacitance in phase {phase + 1}")
    solved = numpy.linalg.solve(matrix, right)
    voltage = {**fixed, **{net: solved[k] for net, k in index.items()}}
    new = {name: cell.capacitors[name] * (voltage[a] - voltage[b]) for name, (a, b) in connections.items()}
    # a capacitor of zero value holds no charge
    return {name: new.get(name, 0.0) for name in cell.table}, voltage["out"]


def _period(cell, charges, inputs):
    levels = {**{name: 0.0 for name in REFERENCES}, **dict(zip(INPUTS, inputs))}
    charges, _ = _phase(cell, 0, charges, levels)
    return _phase(cell, 1, charges, levels)


def _period_map(cell):
    """State-space form of one clock period: q[n] = F q[n-1] + G u[n], out[n] = c q[n-1] + d u[n]."""
    names = list(cell.table)
    size = len(names)
    state = numpy.zeros((size, size))
    output = numpy.zeros(size)
    for k in range(size):
        charges = {name: float(j == k) for j, name in enumerate(names)}
        new, out = _period(cell, charges, (0.0, 0.0, 0.0))
        state[:, k] = [new[name] for name in names]
        output[k] = out
    inputs = numpy.zeros((size, len(INPUTS)))
    through = numpy.zeros(len(INPUTS))
    zero = {name: 0.0 for name in names}
    for k in range(len(INPUTS)):
        new, out = _period(cell, zero, tuple(float(j == k) for j in range(len(INPUTS))))
        inputs[:, k] = [new[name] for name in names]
        through[k] = out
    return state, inputs, output, through
