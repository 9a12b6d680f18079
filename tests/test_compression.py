import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rfmeas import SpiceOutputError
from rfmeas import compression
from rfmeas.compression import Level
import postrun

CASES = Path(__file__).resolve().parent / "cases"

R = 50.0
STEP = 3e-12
SPAN = (235e-9, compression.WINDOW[1])
LEVELS = compression.LEVELS_DBM
ONE_DB = 10 ** (-1 / 20)


# HELPERS
def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def matched_amplitude(pavail_dbm):
    # voltage across a matched 50 ohm input for this available power
    return math.sqrt(2 * R * 1e-3 * 10 ** (pavail_dbm / 10))


def time_grid(seed, stop=SPAN[1]):
    # Simulator-like points: a 3 ps step with random spread, ending exactly at
    # the stop time as ngspice does.
    rng = np.random.default_rng(seed)
    count = int(round(1.2 * (stop - SPAN[0]) / STEP))
    steps = STEP * (1 + 0.3 * rng.uniform(-1, 1, count))
    time = SPAN[0] + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - 0.2 * STEP]
    return np.append(time, stop)


def write_wrdata(path, time, columns):
    lines = [" ".join(["time", "v(src)", "v(port)"])]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value: .15e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_level(path, pavail_dbm, amplifier, seed, emf_scale=1.0, stop=SPAN[1]):
    time = time_grid(seed, stop)
    matched = matched_amplitude(pavail_dbm) * np.cos(2 * np.pi * compression.TONE_HZ * time + 0.3)
    return write_wrdata(path, time, [2 * emf_scale * matched, amplifier(time, matched)])


def write_levels(directory, amplifier, levels=LEVELS, count=None):
    for number, level in enumerate(levels[:count], start=1):
        write_level(directory / compression.FILE_NAME.format(number), level, amplifier, number)
    return directory


def cubic(a1, a3):
    return lambda time, x: a1 * x - a3 * x ** 3


def run_post(directory):
    return postrun.run_post("rfmeas.compression", "compression", directory, timeout=300)


# AMPLIFIERS
A1, A3 = 6.0, 40.0
CUBIC_P1DB = dbm(4 / 3 * (1 - ONE_DB) * A1 / A3 / (2 * R))  # -6.625 dBm


def cubic_p1db_from_lowest():
    # The reference gain is that of the lowest level, which is already
    # 0.004 dB compressed, so the point moves up by 0.018 dB.
    per_watt = 3 / 4 * A3 / A1 * 2 * R  # fall of the voltage gain ratio
    lowest = 1 - per_watt * 1e-3 * 10 ** (LEVELS[0] / 10)
    return dbm((1 - ONE_DB * lowest) / per_watt)

TANH_VOLTS = 1.4


def tanh_amplifier(time, x):
    return TANH_VOLTS * np.tanh(A1 * x / TANH_VOLTS)


def tanh_ratio(pavail_dbm):
    # fundamental voltage gain of the tanh stage over A1, by direct quadrature
    amplitude = matched_amplitude(pavail_dbm)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    fundamental = 2 * np.mean(tanh_amplifier(None, amplitude * np.cos(phase)) * np.cos(phase))
    return fundamental / (A1 * amplitude)


@pytest.fixture(scope="module")
def cubic_levels(tmp_path_factory):
    return write_levels(tmp_path_factory.mktemp("cubic"), cubic(A1, A3))


def test_cubic_compression_point(cubic_levels):
    figures = compression.compression_figures(cubic_levels)
    assert CUBIC_P1DB == pytest.approx(-6.625, abs=0.001)
    assert figures["p1db_in_dbm"] == pytest.approx(cubic_p1db_from_lowest(), abs=0.005)
    assert figures["p1db_in_dbm"] == pytest.approx(CUBIC_P1DB, abs=0.03)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)


def test_tanh_compression_point(tmp_path):
    small_signal = tanh_ratio(LEVELS[0])
    expected = brentq(lambda p: tanh_ratio(p) / small_signal - ONE_DB, -20, 0)
    figures = compression.compression_figures(write_levels(tmp_path, tanh_amplifier))
    assert -8 < expected < -4
    assert figures["p1db_in_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1 * small_signal), abs=0.01)


def test_expansion_never_compresses(tmp_path):
    write_levels(tmp_path, lambda time, x: A1 * x + A3 * x ** 3)
    with pytest.raises(ValueError, match="never by 1 dB"):
        compression.compression_figures(tmp_path)


def test_weak_compression_is_out_of_range(tmp_path):
    # 1 dB point near +3 dBm, above the highest level
    write_levels(tmp_path, cubic(A1, A3 / 10))
    with pytest.raises(ValueError, match="never by 1 dB"):
        compression.compression_figures(tmp_path)


def test_compressed_lowest_level_is_refused(tmp_path):
    # 1 dB point near -17 dBm, so the gain of the two lowest levels differs by 0.09 dB
    write_levels(tmp_path, cubic(A1, 400.0), count=3)
    with pytest.raises(ValueError, match="not small-signal"):
        compression.compression_figures(tmp_path, LEVELS[:3])


# INTERPOLATION
def test_interpolation_is_linear_in_watts():
    # voltage gain ratio 1 - P/(10 mW) falls to -1 dB at 1.0875 mW
    def level(pavail_dbm):
        ratio = 1 - 10 ** (pavail_dbm / 10) / 10
        return Level(pavail_dbm=pavail_dbm, gain_db=20 + 20 * math.log10(ratio))

    levels = [Level(-40.0, 20.0), Level(-35.0, 20.0), level(-3.0), level(3.0)]
    assert compression.compression_point(levels) == pytest.approx(
        10 * math.log10(10 * (1 - ONE_DB)), abs=1e-9)


def test_first_crossing_is_taken():
    levels = [Level(-30.0, 15.0), Level(-25.0, 15.0), Level(-10.0, 13.5),
              Level(-5.0, 15.5), Level(0.0, 12.0)]
    point = compression.compression_point(levels)
    assert -25 < point < -10


@pytest.mark.parametrize("levels, reason", [
    ([Level(-30.0, 15.0), Level(-25.0, 15.0)], "at least 3"),
    ([Level(-30.0, 15.0), Level(-25.0, 15.0), Level(-25.0, 13.0)], "do not rise"),
])
def test_bad_level_lists_raise(levels, reason):
    with pytest.raises(ValueError, match=reason):
        compression.compression_point(levels)


# ONE LEVEL
def test_source_level_mismatch_raises(tmp_path):
    path = write_level(tmp_path / "level.txt", -20.0, cubic(A1, A3), 1, emf_scale=0.5)
    with pytest.raises(ValueError, match="available"):
        compression.measure_level(path, -20.0)


def test_unsettled_gain_raises(tmp_path):
    def drifting(time, x):
        return A1 * x * (1 + 0.05 * (time - 240e-9) / 30e-9)

    path = write_level(tmp_path / "level.txt", -20.0, drifting, 1)
    with pytest.raises(ValueError, match="not settled"):
        compression.measure_level(path, -20.0)


def test_short_file_raises(tmp_path):
    path = write_level(tmp_path / "level.txt", -20.0, cubic(A1, A3), 1, stop=265e-9)
    with pytest.raises(SpiceOutputError, match="before the window end"):
        compression.measure_level(path, -20.0)


def test_coarse_steps_raise(tmp_path):
    time = np.linspace(SPAN[0], SPAN[1], 701)  # 50 ps
    matched = matched_amplitude(-20.0) * np.cos(2 * np.pi * compression.TONE_HZ * time)
    path = write_wrdata(tmp_path / "level.txt", time, [2 * matched, A1 * matched])
    with pytest.raises(ValueError, match="coarser"):
        compression.measure_level(path, -20.0)


@pytest.mark.parametrize("case, reason", [
    ("compression_garbled.txt", "is not a number"),
    ("compression_truncated.txt", "truncated"),
])
def test_broken_case_raises(case, reason):
    with pytest.raises(SpiceOutputError, match=reason):
        compression.measure_level(CASES / case, -6.0)


# POST SCRIPT
def test_post_script(cubic_levels):
    result = run_post(cubic_levels)
    assert result.returncode == 0, result.stderr
    figures = postrun.parse_figures(result.stdout)
    assert set(figures) == {"p1db_in_dbm", "gain_db"}
    assert figures["p1db_in_dbm"] == pytest.approx(cubic_p1db_from_lowest(), abs=0.005)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)


@pytest.mark.parametrize("case, reason", [
    ("compression_garbled.txt", "is not a number"),
    ("compression_truncated.txt", "truncated"),
    (None, "not found"),
])
def test_post_script_fails_on_a_broken_level(tmp_path, case, reason):
    write_levels(tmp_path, cubic(A1, A3), count=3)
    broken = tmp_path / compression.FILE_NAME.format(3)
    broken.unlink()
    if case is not None:
        shutil.copy(CASES / case, broken)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert result.stdout == ""


def test_post_script_fails_without_compression(tmp_path):
    write_levels(tmp_path, lambda time, x: A1 * x)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never by 1 dB" in result.stderr
    assert result.stdout == ""
