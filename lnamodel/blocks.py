"""The amplifier's blocks as nodal stamps, with the ladder also as an ABCD cascade."""

from dataclasses import dataclass, field

import numpy as np

from .circuit import GROUND, Nonlinearity

THERMAL_VOLTAGE_PER_KELVIN = 8.617333262e-5


@dataclass
class Ladder:
    """Pad, Cc, L1 to VRF and Lg to the base, each inductor with its series loss."""
    c_in: float  # pad and wiring on RFIN
    c_cc: float
    r_cc: float  # contact resistance of the MIM
    c_lad: float  # bottom plate and inductor ends on LAD
    l1: float
    r1: float
    c_vrf: float  # L1 end on VRF
    lg: float
    rg: float
    c_base: float  # Lg end on BASE


@dataclass
class Inductor:
    l: float
    r: float
    c_a: float = 0.0
    c_b: float = 0.0


@dataclass
class Transistor:
    """Hybrid-pi of one HBT (or of parallel units) at its operating point.

    Cmu is split in two paths: cbc from the inner base and cbcx from the
    outer base, with the fixed overlaps cbeo and cbco across the terminals. The k2, k3 series are the second and third Taylor terms of
    the collector current, base current and the two inner charges.
    """
    ic: float
    ib: float
    gm: float
    gpi: float
    go: float
    cbe: float  # junction and diffusion, inner base to inner emitter
    cbex: float  # outer base to inner emitter
    cbc: float  # inner base to inner collector
    cbcx: float  # outer base to collector, with the parasitic pnp's junction
    ccs: float  # collector to substrate
    cbeo: float  # fixed overlap, outer base to outer emitter
    cbco: float  # fixed overlap, outer base to outer collector
    rbx: float
    rbi: float
    re: float
    rcx: float
    kelvin: float
    gm2: float = 0.0
    gm3: float = 0.0
    gpi2: float = 0.0
    gpi3: float = 0.0
    cbe2: float = 0.0
    cbe3: float = 0.0
    cbc2: float = 0.0
    cbc3: float = 0.0
    # Self-heating: the collector current's temperature terms and the thermal RC
    gt: float = 0.0  # d ic / dT
    gmt: float = 0.0  # d gm / dT
    rth: float = 0.0
    cth: float = 0.0
    vce: float = 0.0

    def parallel(self, count):
        """count equal units side by side, each with its own thermal RC."""
        scaled = {name: value * count for name, value in vars(self).items()}
        for name in ("rbx", "rbi", "re", "rcx", "rth"):
            scaled[name] = getattr(self, name) / count
        scaled["kelvin"] = self.kelvin
        scaled["vce"] = self.vce
        return Transistor(**scaled)


@dataclass
class Load:
    """Shunt-peaked load, output damping and the mixer with the 50 ohm port."""
    rl: float
    peaking: Inductor
    r_damp: float
    c_damp: float
    c_mixer: float = 100e-15
    c_block: float = 20e-12
    r_port: float = 50.0


@dataclass
class Supply:
    """On-chip VCC decoupling, one cell behind its damping resistor, and the bond wire."""
    c_vcc: float
    r_damp: float
    c_damp: float
    l_bond: float
    r_bond: float


@dataclass
class Bias:
    """VRF decoupling and the helper transistor's emitter behind Riso."""
    c_vrf: float
    r_iso: float
    g_helper: float  # small-signal conductance of the Qh emitter


@dataclass
class Amplifier:
    ladder: Ladder
    bias: Bias
    supply: Supply
    c_vcas: float  # cascode base decoupling
    q1: Transistor
    q2: Transistor
    strap: Inductor
    le: Inductor
    load: Load
    c_ex: float
    caps: list = field(default_factory=list)  # (node, node, farads) from the drawn core
    kelvin: float = 300.15
    source_kelvin: float = 290.0
    r_source: float = 50.0


# LADDER

def ladder_abcd(ladder, omega, z_vrf):
    """ABCD of the ladder from RFIN to BASE, z_vrf being the bias network behind L1."""
    omega = np.atleast_1d(omega)

    def series(z):
        return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]]).transpose(2, 0, 1)

    def shunt(y):
        return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]]).transpose(2, 0, 1)

    s = 1j * omega
    sections = [
        shunt(s * ladder.c_in),
        series(ladder.r_cc + 1 / (s * ladder.c_cc)),
        shunt(s * ladder.c_lad),
        shunt(1 / (ladder.r1 + s * ladder.l1 + 1 / (1 / z_vrf + s * ladder.c_vrf))),
        series(ladder.rg + s * ladder.lg),
        shunt(s * ladder.c_base),
    ]
    total = sections[0]
    for section in sections[1:]:
        total = total @ section
    return total


def add_ladder(circuit, ladder, kelvin, lossless=False):
    r1 = 0.0 if lossless else ladder.r1
    rg = 0.0 if lossless else ladder.rg
    r_cc = 1e-9 if lossless else ladder.r_cc
    circuit.capacitor("rfin", GROUND, ladder.c_in)
    circuit.resistor("rfin", "cc", r_cc, "Cc contact", kelvin)
    circuit.capacitor("cc", "lad", ladder.c_cc)
    circuit.capacitor("lad", GROUND, ladder.c_lad)
    circuit.inductor("lad", "vrf", ladder.l1, r1, "L1 loss", kelvin)
    circuit.capacitor("vrf", GROUND, ladder.c_vrf)
    circuit.inductor("lad", "base", ladder.lg, rg, "Lg loss", kelvin)
    circuit.capacitor("base", GROUND, ladder.c_base)


def add_bias(circuit, bias, kelvin):
    circuit.capacitor("vrf", GROUND, bias.c_vrf)
    circuit.resistor("vrf", "vbias", bias.r_iso, "bias network", kelvin)
    # The emitter of Qh is a shot-noise source, 2kT/gm, half a resistor's noise
    circuit.resistor("vbias", GROUND, 1 / bias.g_helper, "bias network", kelvin / 2)


# TRANSISTORS

def add_transistor(circuit, name, q, collector, base, emitter, substrate=GROUND,
                   nonlinear=False, groups=None):
    """Hybrid-pi between outer nodes, inner nodes named after the device."""
    groups = groups or {}
    bx, bi, ei, ci = (f"{name}.bx", f"{name}.bi", f"{name}.ei", f"{name}.ci")
    circuit.resistor(base, bx, q.rbx, groups.get("rb", "base resistance"), q.kelvin)
    circuit.resistor(bx, bi, q.rbi, groups.get("rb", "base resistance"), q.kelvin)
    circuit.resistor(emitter, ei, q.re, groups.get("re", "emitter resistance"), q.kelvin)
    circuit.resistor(collector, ci, q.rcx, groups.get("rc", "collector resistance"), q.kelvin)

    circuit.resistor(bi, ei, 1 / q.gpi)
    circuit.capacitor(bi, ei, q.cbe)
    circuit.capacitor(bx, ei, q.cbex)
    circuit.capacitor(bi, ci, q.cbc)
    circuit.capacitor(bx, ci, q.cbcx)
    circuit.capacitor(base, emitter, q.cbeo)
    circuit.capacitor(base, collector, q.cbco)
    circuit.resistor(ci, ei, 1 / q.go if q.go > 0 else 1e12)
    circuit.vccs(bi, ei, ci, ei, q.gm)

    circuit.capacitor(ci, substrate, q.ccs)

    circuit.shot_noise(ci, ei, q.ic, groups.get("ic", "collector shot noise"))
    circuit.shot_noise(bi, ei, q.ib, groups.get("ib", "base shot noise"))

    if q.rth > 0:
        add_self_heating(circuit, name, q)

    if nonlinear:
        x, y, theta = (bi, ei), (ci, ei), (f"{name}.t", GROUND)
        heated = q.rth > 0
        circuit.nonlinearity(Nonlinearity(ci, ei, [x, theta] if heated else [x], {
            (0, 0): q.gm2, (0, 0, 0): q.gm3, **({(0, 1): q.gmt} if heated else {})},
            name=f"{name} collector current"))
        circuit.nonlinearity(Nonlinearity(bi, ei, [x], {(0, 0): q.gpi2, (0, 0, 0): q.gpi3},
                                          name=f"{name} base current"))
        circuit.nonlinearity(Nonlinearity(bi, ei, [x], {(0, 0): q.cbe2, (0, 0, 0): q.cbe3},
                                          charge=True, name=f"{name} base-emitter charge"))
        circuit.nonlinearity(Nonlinearity(bi, ci, [(bi, ci)], {(0, 0): q.cbc2, (0, 0, 0): q.cbc3},
                                          charge=True, name=f"{name} base-collector charge"))
        if heated:
            # Heat p = (ic + di)(vce + dv) - ic vce, with di the collector current's series
            circuit.nonlinearity(Nonlinearity(GROUND, theta[0], [x, y, theta], {
                (0, 0): q.vce * q.gm2, (0, 2): q.vce * q.gmt, (0, 1): q.gm, (1, 2): q.gt,
                (0, 0, 0): q.vce * q.gm3, (0, 0, 1): q.gm2, (0, 1, 2): q.gmt}, name=f"{name} heat"))


def add_self_heating(circuit, name, q):
    """Thermal RC as a node whose voltage is the temperature rise and whose current is heat."""
    bi, ei, ci, t = (f"{name}.bi", f"{name}.ei", f"{name}.ci", f"{name}.t")
    circuit.resistor(t, GROUND, q.rth)
    circuit.capacitor(t, GROUND, q.cth)
    circuit.vccs(t, GROUND, ci, ei, q.gt)
    circuit.vccs(bi, ei, GROUND, t, q.vce * q.gm)
    circuit.vccs(t, GROUND, GROUND, t, q.vce * q.gt)
    circuit.vccs(ci, ei, GROUND, t, q.ic)


def add_inductor(circuit, a, b, inductor, group, kelvin):
    circuit.inductor(a, b, inductor.l, inductor.r, group, kelvin)
    circuit.capacitor(a, GROUND, inductor.c_a)
    circuit.capacitor(b, GROUND, inductor.c_b)


# LOAD

def add_load(circuit, load, kelvin):
    add_inductor(circuit, "out", "peak", load.peaking, "load", kelvin)
    circuit.resistor("peak", "vcc", load.rl, "load", kelvin)
    circuit.resistor("out", "odamp", load.r_damp, "load", kelvin)
    circuit.capacitor("odamp", GROUND, load.c_damp)
    circuit.capacitor("out", GROUND, load.c_mixer)
    circuit.capacitor("out", "port", load.c_block)


def add_supply(circuit, supply, kelvin):
    circuit.capacitor("vcc", GROUND, supply.c_vcc)
    circuit.resistor("vcc", "vccd", supply.r_damp, "supply", kelvin)
    circuit.capacitor("vccd", GROUND, supply.c_damp)
    circuit.inductor("vcc", GROUND, supply.l_bond, supply.r_bond, "supply", kelvin)


# WHOLE AMPLIFIER

def build(amplifier, circuit, nonlinear=False, lossless_ladder=False):
    """Stamps every block. The source and port resistors are the caller's."""
    kelvin = amplifier.kelvin
    add_ladder(circuit, amplifier.ladder, kelvin, lossless_ladder)
    add_bias(circuit, amplifier.bias, kelvin)

    # GAIN STAGE
    add_transistor(circuit, "q1", amplifier.q1, "x", "base", "emit", nonlinear=nonlinear)
    circuit.capacitor("base", "emit", amplifier.c_ex)
    add_inductor(circuit, "emit", "le", amplifier.strap, "Le loss", kelvin)
    add_inductor(circuit, "le", GROUND, amplifier.le, "Le loss", kelvin)

    # CASCODE
    add_transistor(circuit, "q2", amplifier.q2, "out", "vcas", "x", nonlinear=nonlinear,
                   groups={name: "cascode" for name in ("rb", "re", "rc", "ic", "ib")})
    circuit.capacitor("vcas", GROUND, amplifier.c_vcas)

    add_load(circuit, amplifier.load, kelvin)
    add_supply(circuit, amplifier.supply, kelvin)
    for a, b, farads in amplifier.caps:
        circuit.capacitor(a, b, farads)
    return circuit
