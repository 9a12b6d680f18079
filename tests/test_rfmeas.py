import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
import pytest
import skrf

import rfmeas
from rfmeas import SpiceOutputError
import postrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

Z0 = 50.0
SPARAM_START, SPARAM_STOP, SPARAM_POINTS = 100e6, 100e9, 121  # ac dec 40
NOISE_START, NOISE_STOP, NOISE_POINTS = 3.1e9, 8e9, 50  # noise lin 50


def parallel(first, second):
    return first * second / (first + second)


# PAD BY HAND
PAD_SERIES, PAD_SHUNT = 50.0, 100.0

PAD_ZIN1 = PAD_SERIES + parallel(PAD_SHUNT, Z0)
PAD_ZIN2 = parallel(PAD_SHUNT, PAD_SERIES + Z0)
PAD_S11 = (PAD_ZIN1 - Z0) / (PAD_ZIN1 + Z0)  # 0.25
PAD_S22 = (PAD_ZIN2 - Z0) / (PAD_ZIN2 + Z0)  # 0
PAD_S21 = 2 * parallel(PAD_SHUNT, Z0) / (Z0 + PAD_SERIES + parallel(PAD_SHUNT, Z0))  # 0.5

# A passive two-port at 290 K fed from a matched source has F = 1 / G_A,
# and G_A = |S21|^2 / (1 - |S22|^2) = |S21|^2 with S22 = 0.
PAD_AVAILABLE_GAIN = abs(PAD_S21) ** 2 / (1 - abs(PAD_S22) ** 2)
PAD_LOSS_DB = -10 * math.log10(PAD_AVAILABLE_GAIN)


# HELPERS
def simulate(directory, deck, **values):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    directory.mkdir(parents=True, exist_ok=True)
    text = Template((CASES / deck).read_text()).substitute(values)
    (directory / deck).write_text(text)
    result = subprocess.run([ngspice, "-b", deck], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory


def read_network(directory):
    return rfmeas.read_sparameters(
        directory / "sp_port1.txt", directory / "sp_port2.txt",
        start=SPARAM_START, stop=SPARAM_STOP, points=SPARAM_POINTS)


def read_noise(directory):
    return rfmeas.read_inoise(directory / "noise.txt", start=NOISE_START,
                              stop=NOISE_STOP, points=NOISE_POINTS)


def run_post(bench, directory):
    return postrun.run_post("rfmeas.post", bench, directory, timeout=60)


parse_figures = postrun.parse_figures


def pad_dtemp(temp):
    return f"{290 - 273.15 - temp:.2f}"


def two_port(frequency, matrices):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=np.array(matrices, dtype=complex), z0=Z0)


# PAD LOSS AND NOISE AT 290 K
# The pad resistors sit at 290 K whatever .temp says. A noise factor taken at
# the circuit temperature would miss the loss by more than 0.6 dB at both
# -40 C and 85 C.
@pytest.mark.parametrize("temp", [-40, 85])
def test_pad_loss_equals_noise_figure(tmp_path, temp):
    assert PAD_S22 == pytest.approx(0, abs=1e-12)
    assert PAD_S11 == pytest.approx(0.25)
    assert PAD_LOSS_DB == pytest.approx(20 * math.log10(2), abs=1e-9)

    sparam_run = simulate(tmp_path / "sparam", "pad_sparam.cir", temp=temp,
                          dtemp=pad_dtemp(temp), input="p1", output="p2")
    network = read_network(sparam_run)
    np.testing.assert_allclose(network.s[:, 0, 0], PAD_S11, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 1], PAD_S22, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 0], PAD_S21, atol=1e-6)
    assert -rfmeas.s21_min_db(network) == pytest.approx(PAD_LOSS_DB, abs=0.01)
    assert -rfmeas.s21_db_at(network, 5e9) == pytest.approx(PAD_LOSS_DB, abs=0.01)

    noise_run = simulate(tmp_path / "noise", "pad_noise.cir", temp=temp,
                         dtemp=pad_dtemp(temp))
    frequency, inoise = read_noise(noise_run)
    np.testing.assert_allclose(rfmeas.noise_figure_db(inoise), PAD_LOSS_DB, atol=0.01)

    result = run_post("noise", noise_run)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"nf_max_db", "nf_4g_db"}
    assert figures["nf_max_db"] == pytest.approx(PAD_LOSS_DB, abs=0.01)
    assert figures["nf_4g_db"] == pytest.approx(PAD_LOSS_DB, abs=0.01)


# PORT SWAP
def test_pad_port_swap_exchanges_parameters(tmp_path):
    forward = read_network(simulate(tmp_path / "forward", "pad_sparam.cir", temp=27,
                                    dtemp=pad_dtemp(27), input="p1", output="p2"))
    reverse = read_network(simulate(tmp_path / "reverse", "pad_sparam.cir", temp=27,
                                    dtemp=pad_dtemp(27), input="p2", output="p1"))

    assert np.all(np.abs(forward.s[:, 0, 0] - forward.s[:, 1, 1]) > 0.2)
    np.testing.assert_array_equal(reverse.f, forward.f)
    for row, column in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        np.testing.assert_allclose(reverse.s[:, row, column],
                                   forward.s[:, 1 - row, 1 - column], rtol=0, atol=1e-6)


# DAMAGED FILES
@pytest.fixture(scope="module")
def clean_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("clean")
    simulate(base / "sparam", "shunt_sparam.cir")
    simulate(base / "noise", "pad_noise.cir", temp=27, dtemp=pad_dtemp(27))
    return base


def cut_inside_number(text):
    return text[:-8]


def cut_between_columns(text):
    return text[:text.rstrip().rfind(" ") + 1]


def cut_before_newline(text):
    return text[:-1]


def cut_in_middle(text):
    middle = text.index("\n", len(text) // 2) + 6
    return text[:middle]


def cut_at_line_boundary(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:-7])


def garble(replacement):
    def damage(text):
        lines = text.splitlines(keepends=True)
        tokens = lines[5].split()
        tokens[1] = replacement
        lines[5] = " " + "  ".join(tokens) + " \n"
        return "".join(lines)
    damage.__name__ = f"garble_{replacement}"
    return damage


def repeat_line(text):
    lines = text.splitlines(keepends=True)
    lines[6] = lines[5]
    return "".join(lines)


def swap_lines(text):
    lines = text.splitlines(keepends=True)
    lines[5], lines[6] = lines[6], lines[5]
    return "".join(lines)


def drop_column(text):
    lines = text.splitlines(keepends=True)
    lines[9] = " " + "  ".join(lines[9].split()[:-1]) + " \n"
    return "".join(lines)


def swap_header(text):
    lines = text.splitlines(keepends=True)
    lines[0] = lines[0].replace("v(p1)", "v(px)").replace("v(p2)", "v(p1)").replace("v(px)", "v(p2)")
    return "".join(lines)


def header_only(text):
    return text.splitlines(keepends=True)[0]


def empty(text):
    return ""


TRUNCATIONS = [cut_inside_number, cut_between_columns, cut_before_newline,
               cut_in_middle, cut_at_line_boundary]
GARBLES = [garble("1.2.3e-01"), garble("nan"), garble("inf"), garble("1e999"),
           garble("********"), garble("5.0000000Oe-01"), repeat_line, swap_lines,
           drop_column, header_only, empty]

BENCH_FILES = {"sparam": "sp_port2.txt", "noise": "noise.txt"}


def damaged_run(clean_runs, tmp_path, bench, damage):
    run = tmp_path / bench
    shutil.copytree(clean_runs / bench, run)
    target = run / BENCH_FILES[bench]
    target.write_text(damage(target.read_text()))
    return run, target


def read_bench(bench, run):
    if bench == "sparam":
        return read_network(run)
    return read_noise(run)


def test_clean_files_read(clean_runs):
    network = read_network(clean_runs / "sparam")
    frequency, inoise = read_noise(clean_runs / "noise")
    assert network.f.size == SPARAM_POINTS and frequency.size == NOISE_POINTS
    assert np.all(inoise > 0)


@pytest.mark.parametrize("bench", ["sparam", "noise"])
@pytest.mark.parametrize("damage", TRUNCATIONS + GARBLES, ids=lambda damage: damage.__name__)
def test_damaged_file_is_refused(clean_runs, tmp_path, bench, damage):
    run, target = damaged_run(clean_runs, tmp_path, bench, damage)
    with pytest.raises(SpiceOutputError) as error:
        read_bench(bench, run)
    assert target.name in str(error.value)


@pytest.mark.parametrize("bench", ["sparam", "noise"])
@pytest.mark.parametrize("damage", [cut_in_middle, cut_at_line_boundary, garble("1.2.3e-01")],
                         ids=lambda damage: damage.__name__)
def test_post_exits_on_damaged_file(clean_runs, tmp_path, bench, damage):
    run, target = damaged_run(clean_runs, tmp_path, bench, damage)
    result = run_post(bench, run)
    assert result.returncode != 0
    assert result.stdout == ""
    assert target.name in result.stderr


def test_line_boundary_cut_needs_the_grid(clean_runs, tmp_path):
    run, target = damaged_run(clean_runs, tmp_path, "noise", cut_at_line_boundary)
    with pytest.raises(SpiceOutputError, match="short of"):
        rfmeas.read_inoise(target, start=NOISE_START, stop=NOISE_STOP)


def test_swapped_vectors_are_refused(clean_runs, tmp_path):
    run, target = damaged_run(clean_runs, tmp_path, "sparam", swap_header)
    with pytest.raises(SpiceOutputError, match="header"):
        read_network(run)


def test_missing_file_is_refused(clean_runs, tmp_path):
    run, target = damaged_run(clean_runs, tmp_path, "sparam", lambda text: text)
    target.unlink()
    with pytest.raises(SpiceOutputError, match="not found"):
        read_network(run)
    result = run_post("sparam", run)
    assert result.returncode != 0 and result.stdout == ""
    assert target.name in result.stderr


def test_post_needs_run_folder(clean_runs):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "rfmeas.post", "noise"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# STABILITY
# pad: delta = 0.25 * 0 - 0.5 * 0.5, K = (1 - 0.0625 + 0.0625) / (2 * 0.25)
PAD_MATRIX = [[0.25, 0.5], [0.5, 0]]
PAD_K, PAD_DELTA = 2.0, 0.25

# amplifier: delta = 0.6 * 0.5j - 0.01 * 2 = -0.02 + 0.3j,
# K = (1 - 0.36 - 0.25 + 0.0904) / (2 * 0.02)
AMPLIFIER_MATRIX = [[0.6, 0.01], [2, 0.5j]]
AMPLIFIER_K, AMPLIFIER_DELTA = 12.01, math.sqrt(0.0904)

# unstable: delta = 0.81 - 1.5, K = (1 - 0.81 - 0.81 + 0.4761) / (2 * 1.5)
UNSTABLE_MATRIX = [[0.9, 0.5], [3, 0.9]]
UNSTABLE_K, UNSTABLE_DELTA = -0.1439 / 3, 0.69


def test_rollett_k_by_hand():
    network = two_port([1e9, 2e9, 3e9], [PAD_MATRIX, AMPLIFIER_MATRIX, UNSTABLE_MATRIX])
    np.testing.assert_allclose(rfmeas.rollett_k(network),
                               [PAD_K, AMPLIFIER_K, UNSTABLE_K], rtol=0, atol=1e-9)
    np.testing.assert_allclose(rfmeas.delta_magnitude(network),
                               [PAD_DELTA, AMPLIFIER_DELTA, UNSTABLE_DELTA], rtol=0, atol=1e-9)


@pytest.mark.parametrize("matrices", [[PAD_MATRIX, AMPLIFIER_MATRIX],
                                      [AMPLIFIER_MATRIX, PAD_MATRIX]],
                         ids=["pad_first", "amplifier_first"])
def test_worst_stability_in_both_orders(matrices):
    # the pad has the lower K, the amplifier the higher |delta|
    network = two_port([0.1e9, 30e9], matrices)
    assert rfmeas.k_min(network) == pytest.approx(PAD_K, abs=1e-9)
    assert rfmeas.delta_max(network) == pytest.approx(AMPLIFIER_DELTA, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [1, 0, 2]], ids=["pad_first", "amplifier_first"])
def test_worst_stability_ignores_points_outside_band(order):
    matrices = [PAD_MATRIX, AMPLIFIER_MATRIX, UNSTABLE_MATRIX]
    network = two_port([1e9, 2e9, 3e9], [matrices[index] for index in order])
    assert rfmeas.k_min(network, 1e9, 2e9) == pytest.approx(PAD_K, abs=1e-9)
    assert rfmeas.delta_max(network, 1e9, 2e9) == pytest.approx(AMPLIFIER_DELTA, abs=1e-9)
    assert rfmeas.k_min(network, 1e9, 3e9) == pytest.approx(UNSTABLE_K, abs=1e-9)
    assert rfmeas.delta_max(network, 1e9, 3e9) == pytest.approx(UNSTABLE_DELTA, abs=1e-9)


def test_wide_stability_sees_above_30_ghz():
    # unstable at 60 GHz only: the 30 GHz figure misses it, the wide one does not
    network = two_port([0.1e9, 30e9, 60e9, 100e9],
                       [AMPLIFIER_MATRIX, PAD_MATRIX, UNSTABLE_MATRIX, AMPLIFIER_MATRIX])
    assert rfmeas.k_min(network) == pytest.approx(PAD_K, abs=1e-9)
    assert rfmeas.k_min(network, *rfmeas.network.WIDE_STABILITY_BAND) == pytest.approx(
        UNSTABLE_K, abs=1e-9)


def test_edge_stability_band_ends_at_40_ghz():
    # the pad at 35 GHz is seen from 40 GHz on, the unstable point at 60 GHz only to 100 GHz
    network = two_port([0.1e9, 30e9, 35e9, 60e9, 100e9],
                       [AMPLIFIER_MATRIX, AMPLIFIER_MATRIX, PAD_MATRIX, UNSTABLE_MATRIX,
                        AMPLIFIER_MATRIX])
    assert rfmeas.k_min(network) == pytest.approx(AMPLIFIER_K, abs=1e-9)
    assert rfmeas.k_min(network, *rfmeas.network.EDGE_STABILITY_BAND) == pytest.approx(
        PAD_K, abs=1e-9)
    assert rfmeas.k_min(network, *rfmeas.network.WIDE_STABILITY_BAND) == pytest.approx(
        UNSTABLE_K, abs=1e-9)


def test_band_outside_grid_is_refused():
    network = two_port([1e9, 2e9], [PAD_MATRIX, AMPLIFIER_MATRIX])
    with pytest.raises(ValueError, match="does not cover"):
        rfmeas.k_min(network)


# S-PARAMETERS WITH KNOWN ANSWERS
def test_through_line(tmp_path):
    network = read_network(simulate(tmp_path, "through_sparam.cir"))
    delay = 20e-12
    transmission = np.exp(-2j * np.pi * network.f * delay)
    np.testing.assert_allclose(network.s[:, 0, 0], 0, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 1], 0, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 0], transmission, rtol=0, atol=1e-6)
    np.testing.assert_allclose(network.s[:, 0, 1], transmission, rtol=0, atol=1e-6)


def test_shunt_resistor(tmp_path):
    shunt = 25.0
    reflection = -Z0 / (2 * shunt + Z0)  # -0.5
    transmission = 2 * shunt / (2 * shunt + Z0)  # 0.5

    run = simulate(tmp_path, "shunt_sparam.cir")
    network = read_network(run)
    for row, column in [(0, 0), (1, 1)]:
        np.testing.assert_allclose(network.s[:, row, column], reflection, rtol=0, atol=1e-6)
    for row, column in [(1, 0), (0, 1)]:
        np.testing.assert_allclose(network.s[:, row, column], transmission, rtol=0, atol=1e-6)

    result = run_post("sparam", run)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["s21_min_db", "s11_max_db", "k_min", "delta_max",
                             "k_min_100g", "k_min_40g", "s21_5g_db", "s22_max_db"]
    half_db = 20 * math.log10(0.5)
    for name in ["s21_min_db", "s11_max_db", "s21_5g_db", "s22_max_db"]:
        assert figures[name] == pytest.approx(half_db, abs=1e-4)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert figures["k_min_100g"] == pytest.approx(1.0, abs=1e-5)
    assert figures["k_min_40g"] == pytest.approx(1.0, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.0, abs=1e-6)

    touchstone = skrf.Network(str(run / "sparam.s2p"))
    np.testing.assert_allclose(touchstone.f, network.f, rtol=1e-9)
    np.testing.assert_allclose(touchstone.s, network.s, atol=1e-9)


def test_off_state_isolation_of_a_pad(tmp_path):
    run = simulate(tmp_path, "shunt_sparam.cir")
    simulate(tmp_path / "pad", "pad_sparam.cir", temp=27, dtemp=pad_dtemp(27), input="p1", output="p2")
    for port in (1, 2):
        shutil.copyfile(tmp_path / "pad" / f"sp_port{port}.txt", run / f"sp_off_port{port}.txt")

    result = run_post("sparam_off", run)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["off_s21_max_db"] == pytest.approx(20 * math.log10(abs(PAD_S21)), abs=1e-4)
    assert figures["off_s12_max_db"] == pytest.approx(20 * math.log10(abs(PAD_S21)), abs=1e-4)
    assert figures["off_s11_min_db"] == pytest.approx(20 * math.log10(abs(PAD_S11)), abs=1e-4)


def test_off_state_needs_its_runs(tmp_path):
    run = simulate(tmp_path, "shunt_sparam.cir")
    result = run_post("sparam_off", run)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_off_port1.txt" in result.stderr


def test_active_stage_against_admittance(tmp_path):
    inner, outer, feedback, gm = 1 / 100, 1 / 200, 1 / 1000, 0.1
    admittance = np.array([[inner + feedback, -feedback],
                           [gm - feedback, outer + feedback]])
    identity = np.eye(2)
    expected = (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)
    assert abs(expected[1, 0]) > 1 and abs(expected[0, 1]) < 0.1

    network = read_network(simulate(tmp_path, "active_sparam.cir"))
    for row, column in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        np.testing.assert_allclose(network.s[:, row, column], expected[row, column],
                                   rtol=0, atol=1e-6)


def test_emf_scales_out():
    voltages = np.array([[0.3 + 0.1j, 0.2 - 0.4j]])
    reverse = np.array([[0.1j, 0.7]])
    unit = rfmeas.s_from_port_voltages(voltages, reverse)
    doubled = rfmeas.s_from_port_voltages(2 * voltages, 2 * reverse, emf=2.0)
    np.testing.assert_allclose(doubled, unit, atol=1e-12)
    np.testing.assert_allclose(unit[0], [[-0.4 + 0.2j, 0.2j], [0.4 - 0.8j, 0.4]], atol=1e-12)


# NOISE FIGURE
def test_noise_figure_of_equal_noise():
    # input noise equal to the source resistor's own gives F = 2
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert rfmeas.noise_figure_db([inoise])[0] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_nf_at_grid_point_and_between():
    frequency = np.array([3.9e9, 4.0e9, 4.1e9])
    assert rfmeas.nf_at_db(frequency, [1.0, 5.0, 1.0], 4e9) == 5.0
    assert rfmeas.nf_at_db(frequency[[0, 2]], [1.0, 3.0], 4e9) == pytest.approx(2.0)
    assert rfmeas.nf_at_db([3.9e9, 4.000001e9, 4.1e9], [1.0, 5.0, 1.0], 4e9) == 5.0
    assert rfmeas.nf_max_db(frequency, [1.0, 5.0, 2.0], 3.9e9, 4.1e9) == 5.0
