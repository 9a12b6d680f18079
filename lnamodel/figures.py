"""S-parameters, noise figure, IIP3 and the budgets of the amplifier model."""

from dataclasses import replace

import numpy as np

from . import volterra
from .blocks import build
from .circuit import BOLTZMANN, GROUND, Circuit

T0 = 290.0
TONE_SPACING = 100e6


def circuit_with_ports(amplifier, **options):
    """The amplifier between the 50 ohm source and the 50 ohm port.

    The source resistor is noisy at 290 K and the port is noiseless, as in
    the noise bench.
    """
    circuit = Circuit()
    circuit.resistor("rfin", GROUND, amplifier.r_source, "source", amplifier.source_kelvin)
    circuit.resistor("port", GROUND, amplifier.load.r_port)
    return build(amplifier, circuit, **options)


def _omega(frequency):
    return 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))


# S-PARAMETERS

def sparameters(amplifier, frequency, **options):
    """2x2 S matrices, 50 ohm ports, from one EMF at each port in turn."""
    circuit = circuit_with_ports(amplifier, **options)
    omega = _omega(frequency)
    s = np.empty((omega.size, 2, 2), dtype=complex)
    ports = (("rfin", amplifier.r_source), ("port", amplifier.load.r_port))
    for driven, (node, ohms) in enumerate(ports):
        rhs = circuit.injection(GROUND, node, 1 / ohms, omega.size)
        solution = circuit.solve(omega, rhs)
        for port, (other, _) in enumerate(ports):
            incident = 1.0 if port == driven else 0.0
            s[:, port, driven] = 2 * circuit.voltage(solution, other) - incident
    return s


def db(values):
    return 20 * np.log10(np.abs(values))


# NOISE

def noise(amplifier, frequency):
    """Noise factor and each group's share of F - 1.

    The output noise of every source is summed in power, so the shares add up
    to F - 1 exactly.
    """
    return noise_shares(circuit_with_ports(amplifier), frequency, "port")


def noise_shares(circuit, frequency, output):
    """Noise factor of a circuit whose source resistor is in the group 'source'."""
    omega = _omega(frequency)
    z = circuit.transimpedance_to(omega, output)
    powers = {}
    for group, a, b, psd in circuit.noise_currents(omega):
        za = 0 if a == GROUND else z[:, circuit.index(a)]
        zb = 0 if b == GROUND else z[:, circuit.index(b)]
        powers[group] = powers.get(group, 0) + np.abs(za - zb) ** 2 * psd
    source = powers.pop("source")
    parts = {group: power / source for group, power in powers.items()}
    return 1 + sum(parts.values()), parts


# LINEARITY

def iip3_dbm(amplifier, f_lower, spacing=TONE_SPACING):
    """Model IIP3 per tone for tones at f_lower and f_lower + spacing."""
    return _iip3(circuit_with_ports(amplifier, nonlinear=True), amplifier, f_lower, spacing)


def _iip3(circuit, amplifier, f_lower, spacing=TONE_SPACING):
    # Both third-order products are computed and the lower intercept is taken,
    # as for the transistor two-tone
    intercepts = []
    for lower, upper in ((f_lower, f_lower + spacing), (f_lower + spacing, f_lower)):
        h1, h3 = volterra.intermodulation(circuit, lower, upper, "rfin",
                                                amplifier.r_source, "port")
        intercepts.append(volterra.iip3_dbm(h1, h3, amplifier.r_source))
    return min(intercepts)


# Each step keeps the nonlinear terms of the steps before it
IIP3_STEPS = (
    ("cubic term of the Q1 exponential", lambda name, key: name == "q1 collector current" and key == (0, 0, 0)),
    ("its square term, with the base terminations at the beat and 2f",
     lambda name, key: name == "q1 collector current" and len(set(key)) == 1),
    ("Q1 base current and charges", lambda name, key: name.startswith("q1") and len(set(key)) == 1
     and name != "q1 heat"),
    ("Q1 self-heating", lambda name, key: name.startswith("q1")),
    ("cascode Q2", lambda name, key: True),
)


def iip3_steps(amplifier, f_lower):
    """IIP3 as the nonlinearities are put in one group after another."""
    circuit = circuit_with_ports(amplifier, nonlinear=True)
    every = list(circuit.nonlinear)
    steps = {}
    for label, keep in IIP3_STEPS:
        circuit.nonlinear = [replace(element, terms={key: value for key, value in element.terms.items()
                                                     if keep(element.name, key)})
                             for element in every]
        steps[label] = _iip3(circuit, amplifier, f_lower)
    circuit.nonlinear = every
    return steps


# BUDGETS

def gain_budget(amplifier, frequency, centre=5e9):
    """S21 split into the lossless-ladder gain at the band centre, peaking error and ladder loss.

    The peaking error is how far the lossless-ladder gain departs from its
    value at the centre, and the ladder loss is what the inductors' and Cc's
    series resistances then take. The rows add up to S21 in dB.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    lossless = db(sparameters(amplifier, np.append(frequency, centre), lossless_ladder=True)[:, 1, 0])
    total = db(sparameters(amplifier, frequency)[:, 1, 0])
    parts = {
        "lossless ladder at 5 GHz": np.full(frequency.size, lossless[-1]),
        "peaking error against 5 GHz": lossless[:-1] - lossless[-1],
        "ladder loss": total - lossless[:-1],
    }
    return total, parts
