"""Small-signal nodal circuit with noise sources and weak nonlinearities."""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GROUND = "0"


@dataclass
class Branch:
    """Admittance y(omega) between nodes a and b, with an optional thermal noise."""
    a: str
    b: str
    admittance: object
    group: str = ""
    kelvin: float | None = None  # noise temperature of its resistive part


@dataclass
class Transconductance:
    """Current gm * v(control_p, control_n) from out_p to out_n through the source."""
    control_p: str
    control_n: str
    out_p: str
    out_n: str
    gm: object


@dataclass
class ShotNoise:
    """White current noise 2 q I between a and b."""
    a: str
    b: str
    current: float
    group: str


@dataclass
class Nonlinearity:
    """Element current from a to b with the second and third terms of its power series.

    The series is in the controlling voltages, each a node pair: terms maps a
    tuple of control indices to its coefficient, so {(0, 0): k2, (0, 0, 0): k3}
    is k2 v^2 + k3 v^3 of the first control and {(0, 1): k} is k v0 v1. A
    charge element has charge=True, so its current is the time derivative of
    the series. The linear terms are stamped by ordinary branches.
    """
    a: str
    b: str
    controls: list
    terms: dict
    charge: bool = False
    name: str = ""


@dataclass
class Circuit:
    branches: list = field(default_factory=list)
    transconductances: list = field(default_factory=list)
    shot: list = field(default_factory=list)
    nonlinear: list = field(default_factory=list)
    nodes: list = field(default_factory=list)

    def node(self, name):
        if name != GROUND and name not in self.nodes:
            self.nodes.append(name)
        return name

    # ELEMENTS
    def resistor(self, a, b, ohms, group="", kelvin=None):
        self.branches.append(Branch(self.node(a), self.node(b), lambda w, r=ohms: np.full_like(w, 1 / r, dtype=complex), group, kelvin))

    def capacitor(self, a, b, farads):
        self.branches.append(Branch(self.node(a), self.node(b), lambda w, c=farads: 1j * w * c))

    def inductor(self, a, b, henries, ohms=0.0, group="", kelvin=None):
        """Inductor with its series loss resistance."""
        self.branches.append(Branch(self.node(a), self.node(b),
                                    lambda w, l=henries, r=ohms: 1 / (r + 1j * w * l), group,
                                    kelvin if ohms > 0 else None))

    def vccs(self, control_p, control_n, out_p, out_n, gm):
        for name in (control_p, control_n, out_p, out_n):
            self.node(name)
        self.transconductances.append(Transconductance(control_p, control_n, out_p, out_n, gm))

    def shot_noise(self, a, b, current, group):
        self.shot.append(ShotNoise(self.node(a), self.node(b), abs(current), group))

    def nonlinearity(self, element):
        self.nonlinear.append(element)

    # SOLUTION
    def index(self, name):
        return -1 if name == GROUND else self.nodes.index(name)

    def matrix(self, omega):
        """Nodal admittance matrices, one for each angular frequency."""
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        size = len(self.nodes)
        y = np.zeros((omega.size, size, size), dtype=complex)

        def stamp(row, column, value):
            if row >= 0 and column >= 0:
                y[:, row, column] += value

        for branch in self.branches:
            value = branch.admittance(omega)
            a, b = self.index(branch.a), self.index(branch.b)
            stamp(a, a, value)
            stamp(b, b, value)
            stamp(a, b, -value)
            stamp(b, a, -value)
        for source in self.transconductances:
            cp, cn = self.index(source.control_p), self.index(source.control_n)
            op, on = self.index(source.out_p), self.index(source.out_n)
            gm = source.gm(omega) if callable(source.gm) else source.gm
            stamp(op, cp, gm)
            stamp(op, cn, -gm)
            stamp(on, cp, -gm)
            stamp(on, cn, gm)
        return y

    def injection(self, a, b, current, points):
        """Right-hand side for a current flowing from node a to node b through a source."""
        rhs = np.zeros((points, len(self.nodes)), dtype=complex)
        if a != GROUND:
            rhs[:, self.index(a)] -= current
        if b != GROUND:
            rhs[:, self.index(b)] += current
        return rhs

    def solve(self, omega, rhs):
        return np.linalg.solve(self.matrix(omega), rhs[..., None])[..., 0]

    def voltage(self, solution, a, b=GROUND):
        va = 0 if a == GROUND else solution[..., self.index(a)]
        vb = 0 if b == GROUND else solution[..., self.index(b)]
        return va - vb

    def transimpedance_to(self, omega, a, b=GROUND):
        """Row z such that v(a, b) = z . J for every injection J (the adjoint solution)."""
        y = self.matrix(omega)
        unit = np.zeros((y.shape[0], len(self.nodes)), dtype=complex)
        if a != GROUND:
            unit[:, self.index(a)] += 1
        if b != GROUND:
            unit[:, self.index(b)] -= 1
        return np.linalg.solve(np.transpose(y, (0, 2, 1)), unit[..., None])[..., 0]

    def noise_currents(self, omega):
        """Every noise source as (group, a, b, current PSD in A^2/Hz at each omega)."""
        omega = np.atleast_1d(omega)
        sources = []
        for branch in self.branches:
            if branch.kelvin is None:
                continue
            conductance = branch.admittance(omega).real
            sources.append((branch.group, branch.a, branch.b,
                            4 * BOLTZMANN * branch.kelvin * conductance))
        for source in self.shot:
            sources.append((source.group, source.a, source.b,
                            np.full(omega.size, 2 * CHARGE * source.current)))
        return sources
