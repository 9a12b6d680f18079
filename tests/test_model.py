import numpy as np
import pytest
from scipy.integrate import solve_ivp

from lnamodel import blocks, figures, volterra
from lnamodel.circuit import GROUND, Circuit, Nonlinearity


# VOLTERRA

def conductance_circuit(rs, k1, k2, k3):
    circuit = Circuit()
    circuit.resistor("in", GROUND, rs)
    circuit.resistor("in", GROUND, 1 / k1)
    circuit.nonlinearity(Nonlinearity("in", GROUND, [("in", GROUND)], {(0, 0): k2, (0, 0, 0): k3}))
    return circuit


@pytest.mark.parametrize("k2, k3", [(0.5, 2.0), (0.5, -2.0), (0.0, 3.0), (2.0, 0.1)])
def test_memoryless_conductance_matches_its_power_series(k2, k3):
    # v = e - rs i(v) solved order by order: b1 = 1/D, b2 = -rs k2 b1^2 / D,
    # b3 = -rs (2 k2 b1 b2 + k3 b1^3) / D with D = 1 + rs k1
    rs, k1 = 50.0, 0.02
    d = 1 + rs * k1
    b1 = 1 / d
    b2 = -rs * k2 * b1 ** 2 / d
    b3 = -rs * (2 * k2 * b1 * b2 + k3 * b1 ** 3) / d

    h1, h3 = volterra.intermodulation(conductance_circuit(rs, k1, k2, k3), 1e9, 1.1e9,
                                             "in", rs, "in")
    assert h1 == pytest.approx(b1, rel=1e-9)
    assert h3 == pytest.approx(b3, rel=1e-9)


def test_product_of_two_controls_matches_its_power_series():
    # Go v_out + gm v_in + k v_in v_out = 0 gives v_out = -(gm/Go) v_in / (1 + (k/Go) v_in),
    # so with v_in = a e the cubic term of v_out is -(gm/Go) (k/Go)^2 a^3
    rs, g, gm, go, k = 50.0, 0.01, 0.1, 0.02, 0.3
    circuit = Circuit()
    circuit.resistor("in", GROUND, rs)
    circuit.resistor("in", GROUND, 1 / g)
    circuit.resistor("out", GROUND, 1 / go)
    circuit.vccs("in", GROUND, "out", GROUND, gm)
    circuit.nonlinearity(Nonlinearity("out", GROUND, [("in", GROUND), ("out", GROUND)], {(0, 1): k}))
    a = 1 / (1 + rs * g)

    h1, h3 = volterra.intermodulation(circuit, 1e9, 1.1e9, "in", rs, "out")
    assert h1 == pytest.approx(-gm / go * a, rel=1e-9)
    assert h3 == pytest.approx(-gm / go * (k / go) ** 2 * a ** 3, rel=1e-9)


def test_iip3_of_a_known_cubic():
    # Gain a1 and cubic a3 of the EMF give A^2 = 4/3 a1/a3, so a1 = 1, a3 = 1/300
    # puts the intercept at A = 20 V, 1 W = 30 dBm behind 50 ohm
    assert volterra.iip3_dbm(1.0, 1 / 300, 50.0) == pytest.approx(30.0, abs=1e-9)


def test_nonlinear_capacitor_matches_a_time_domain_two_tone():
    r, g, c1, c2, c3 = 50.0, 1 / 100, 1e-12, 2e-12, 5e-12
    f1, f2, emf = 1.0e9, 1.1e9, 0.05
    circuit = Circuit()
    circuit.resistor("in", GROUND, r)
    circuit.resistor("in", GROUND, 1 / g)
    circuit.capacitor("in", GROUND, c1)
    circuit.nonlinearity(Nonlinearity("in", GROUND, [("in", GROUND)], {(0, 0): c2, (0, 0, 0): c3}, charge=True))
    h1, h3 = volterra.intermodulation(circuit, f1, f2, "in", r, "in")

    def slope(t, v):
        e = emf * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
        return ((e - v) / r - g * v) / (c1 + 2 * c2 * v + 3 * c3 * v ** 2)

    period = 10e-9  # common period of both tones and the product at 0.9 GHz
    samples = 4000
    times = period + np.arange(samples) * period / samples
    solution = solve_ivp(slope, (0, 2 * period), [0.0], t_eval=times, method="DOP853",
                         rtol=1e-11, atol=1e-15, max_step=2e-12)
    spectrum = np.fft.rfft(solution.y[0]) * 2 / samples
    bin_of = {frequency: int(round(frequency * period)) for frequency in (f1, 2 * f1 - f2)}

    assert abs(spectrum[bin_of[f1]]) == pytest.approx(abs(h1) * emf, rel=2e-3)
    assert abs(spectrum[bin_of[2 * f1 - f2]]) == pytest.approx(0.75 * abs(h3) * emf ** 3, rel=0.01)


# NOISE AND S-PARAMETERS

def pad(source_kelvin=290.0):
    circuit = Circuit()
    circuit.resistor("rfin", GROUND, 50.0, "source", source_kelvin)
    circuit.resistor("rfin", "mid", 20.0, "pad", 290.0)
    circuit.resistor("mid", GROUND, 100.0, "pad", 290.0)
    circuit.resistor("mid", "port", 10.0, "pad", 290.0)
    circuit.resistor("port", GROUND, 50.0)
    return circuit


def test_passive_pad_at_290_k_has_the_noise_factor_of_its_loss():
    # Thevenin at the output: 100/170 of the EMF behind 70 || 100 + 10 ohm
    available_gain = (100 / 170) ** 2 * 50 / (70 * 100 / 170 + 10)
    factor, parts = figures.noise_shares(pad(), [1e9, 5e9], "port")
    assert factor == pytest.approx(1 / available_gain, rel=1e-9)
    assert sum(parts.values()) == pytest.approx(factor - 1, rel=1e-12)


def test_noise_factor_fails_without_a_source():
    circuit = pad()
    circuit.branches[0].group = "other"
    with pytest.raises(KeyError):
        figures.noise_shares(circuit, [1e9], "port")


# LADDER

LADDER = blocks.Ladder(c_in=29e-15, c_cc=3e-12, r_cc=0.055, c_lad=35e-15, l1=2.6e-9, r1=8.17,
                       c_vrf=13e-15, lg=0.35e-9, rg=1.1, c_base=1.75e-15)


def test_ladder_abcd_equals_its_nodal_stamps():
    frequency = np.array([1e9, 3.1e9, 5e9, 8e9])
    omega = 2 * np.pi * frequency
    z_vrf = 1 / (1j * omega * 15e-12)
    abcd = blocks.ladder_abcd(LADDER, omega, z_vrf)

    circuit = Circuit()
    blocks.add_ladder(circuit, LADDER, 300.0)
    circuit.capacitor("vrf", GROUND, 15e-12)
    # Base shorted: the short-circuit current into BASE is v(rfin) / B
    circuit.resistor("base", GROUND, 1e-9)
    rhs = circuit.injection(GROUND, "rfin", 1.0, frequency.size)
    solution = circuit.solve(omega, rhs)
    v_in = circuit.voltage(solution, "rfin")
    i_out = circuit.voltage(solution, "base") / 1e-9
    # 1 A in: with the output shorted, v_in = B / D and i_out = 1 / D
    assert v_in / i_out == pytest.approx(abcd[:, 0, 1], rel=1e-6)
    assert 1 / i_out == pytest.approx(abcd[:, 1, 1], rel=1e-6)


# SELF-HEATING

def test_self_heating_follows_the_thermal_loop_at_low_frequency():
    # With vce held, theta = rth vce (gm v + gt theta), so the collector
    # current gm v + gt theta is gm v / (1 - rth vce gt) once the RC has settled
    unit = blocks.Transistor(ic=1e-3, ib=1e-6, gm=0.04, gpi=4e-5, go=0.0, cbe=20e-15, cbex=0.0,
                             cbc=2e-15, cbcx=4e-15, ccs=4e-15, cbeo=1e-15, cbco=3e-15, rbx=1e-3,
                             rbi=1e-3, re=1e-3, rcx=1e-3, kelvin=300.0, gt=3e-5,
                             rth=3000.0, cth=2e-12, vce=1.0)
    circuit = Circuit()
    blocks.add_transistor(circuit, "q", unit, "c", "b", "e")
    circuit.resistor("b", GROUND, 1e-6)
    circuit.resistor("e", GROUND, 1e-6)
    circuit.resistor("c", GROUND, 1e-6)
    rhs = circuit.injection(GROUND, "b", 1e6, 2)  # 1 V on the base
    omega = 2 * np.pi * np.array([1e3, 10e9])
    solution = circuit.solve(omega, rhs)
    current = circuit.voltage(solution, "c") / 1e-6
    slow = -unit.gm / (1 - unit.rth * unit.vce * unit.gt)
    assert current[0] == pytest.approx(slow, rel=1e-3)
    assert current[1].real == pytest.approx(-unit.gm, rel=1e-2)
