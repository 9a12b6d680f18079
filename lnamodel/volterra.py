"""Third-order Volterra kernels by the method of nonlinear currents."""

import itertools

import numpy as np

from .circuit import GROUND


def _controls(circuit, solution, element):
    return [circuit.voltage(solution, p, n) for p, n in element.controls]


def _inject(circuit, element, current, omega):
    """Nonlinear part of an element's current, moved to the right-hand side."""
    if element.charge:
        current = current * 1j * omega
    return circuit.injection(element.a, element.b, current, 1)[0]


def _solve(circuit, omega, rhs):
    return circuit.solve(np.array([omega]), rhs[None, :])[0]


def first_order(circuit, omega, source_node, r_source):
    """Node voltages for a 1 V source EMF behind r_source."""
    rhs = circuit.injection(GROUND, source_node, 1 / r_source, 1)[0]
    return _solve(circuit, omega, rhs)


def second_order(circuit, omega_a, omega_b, v_a, v_b):
    rhs = np.zeros(len(circuit.nodes), dtype=complex)
    for element in circuit.nonlinear:
        u_a, u_b = _controls(circuit, v_a, element), _controls(circuit, v_b, element)
        current = 0j
        for (i, j, *rest), coefficient in element.terms.items():
            if not rest:
                current += coefficient * (u_a[i] * u_b[j] + u_a[j] * u_b[i]) / 2
        rhs += _inject(circuit, element, current, omega_a + omega_b)
    return _solve(circuit, omega_a + omega_b, rhs)


def third_order(circuit, omegas, first, second):
    """H3(wa, wb, wc) node voltages, symmetrised over the three frequencies.

    first[s] is H1 at omegas[s]; second[(s, t)] is H2 at omegas[s] + omegas[t].
    A square term k u_i u_j gives k (u_i1 u_j2 + u_i2 u_j1), the first-order
    part at one frequency and the second-order part at the other two, and a
    cubic term the product of three first-order parts.
    """
    total = sum(omegas)
    rest = {0: (1, 2), 1: (0, 2), 2: (0, 1)}
    rhs = np.zeros(len(circuit.nodes), dtype=complex)
    for element in circuit.nonlinear:
        u1 = [_controls(circuit, vector, element) for vector in first]
        u2 = {pair: _controls(circuit, vector, element) for pair, vector in second.items()}
        current = 0j
        for indices, coefficient in element.terms.items():
            if len(indices) == 2:
                i, j = indices
                current += coefficient * sum(u1[s][i] * u2[rest[s]][j] + u1[s][j] * u2[rest[s]][i]
                                             for s in range(3)) / 3
            else:
                current += coefficient * sum(u1[a][indices[0]] * u1[b][indices[1]] * u1[c][indices[2]]
                                             for a, b, c in itertools.permutations(range(3))) / 6
        rhs += _inject(circuit, element, current, total)
    return _solve(circuit, total, rhs)


def intermodulation(circuit, f_lower, f_upper, source_node, r_source, out_node):
    """H1 at the lower tone and H3 at 2 f_lower - f_upper, source EMF to out_node."""
    w1, w2 = 2 * np.pi * f_lower, 2 * np.pi * f_upper
    v1_lower = first_order(circuit, w1, source_node, r_source)
    v1_upper = first_order(circuit, w2, source_node, r_source)
    v1_conjugate = np.conj(v1_upper)  # the kernel at -w2

    first = [v1_lower, v1_lower, v1_conjugate]
    omegas = (w1, w1, -w2)
    second = {
        (0, 1): second_order(circuit, w1, w1, v1_lower, v1_lower),
        (0, 2): second_order(circuit, w1, -w2, v1_lower, v1_conjugate),
    }
    second[(1, 2)] = second[(0, 2)]
    v3 = third_order(circuit, omegas, first, second)
    return circuit.voltage(v1_lower, out_node), circuit.voltage(v3, out_node)


def iip3_dbm(h1, h3, r_source):
    """Input IP3 as available power per tone from H1 and H3(w1, w1, -w2) of the EMF.

    Two tones of EMF amplitude A give (3/4)|H3| A^3 at 2 f1 - f2 against
    |H1| A at f1, so they meet at A^2 = (4/3)|H1|/|H3|, and a source behind
    r_source makes A^2 / (8 r_source) available.
    """
    amplitude_squared = 4 / 3 * np.abs(h1) / np.abs(h3)
    return 10 * np.log10(amplitude_squared / (8 * r_source) / 1e-3)
