import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas import SpiceOutputError
from rfmeas import tones
import postrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

R = 50.0
STEP = 3e-12
SPAN = (tones.TONE_REFERENCE_WINDOW[0] - 10e-9, tones.TONE_WINDOW[1])
TWOTONE_SPAN = (tones.TWOTONE_REFERENCE_WINDOW[0] - 10e-9, tones.TWOTONE_WINDOW[1])
LOWER, UPPER = tones.TWOTONE_HZ
IM3_LOWER, IM3_UPPER = 2 * LOWER - UPPER, 2 * UPPER - LOWER


# HELPERS
def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def matched_amplitude(pavail_dbm):
    # voltage across a matched 50 ohm input for this available power
    return math.sqrt(2 * R * 1e-3 * 10 ** (pavail_dbm / 10))


def time_grid(seed=7, jitter=0.3, span=SPAN):
    # Simulator-like points: a 3 ps step with random spread, ending exactly at
    # the stop time as ngspice does. The default span is the tone bench's.
    rng = np.random.default_rng(seed)
    count = int(round(1.2 * (span[1] - span[0]) / STEP))
    steps = STEP * (1 + jitter * rng.uniform(-1, 1, count))
    time = span[0] + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < span[1] - 0.2 * STEP]
    return np.append(time, span[1])


def write_wrdata(path, time, columns, names=tones.VECTORS):
    lines = [" ".join(["time", *names])]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value: .15e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def two_tone_input(time, pavail_dbm):
    amplitude = matched_amplitude(pavail_dbm)
    matched = cosine(time, amplitude, LOWER) + cosine(time, amplitude, UPPER, 0.4)
    return 2 * matched, matched


def cubic_level(path, pavail_dbm, a1, a3, seed):
    time = time_grid(seed, span=TWOTONE_SPAN)
    emf, matched = two_tone_input(time, pavail_dbm)
    return write_wrdata(path, time, [emf, a1 * matched + a3 * matched ** 3])


def shaped_level(path, pavail_dbm, gain, lower, upper, seed):
    """Linear gain plus IM3 products of lower*A^3 and upper*A^3 volts."""
    time = time_grid(seed, span=TWOTONE_SPAN)
    emf, matched = two_tone_input(time, pavail_dbm)
    amplitude = matched_amplitude(pavail_dbm)
    port = (gain * matched
            + cosine(time, lower * amplitude ** 3, IM3_LOWER, 1.1)
            + cosine(time, upper * amplitude ** 3, IM3_UPPER, -0.7))
    return write_wrdata(path, time, [emf, port])


def run_post(bench, directory):
    return postrun.run_post("rfmeas.tones", bench, directory, timeout=300)


parse_figures = postrun.parse_figures


# READER
def test_valid_case_reads():
    time, vectors = tones.read_transient(CASES / "tones_valid.txt", tones.VECTORS, 1e-9, 8e-9)
    assert len(time) == 10
    assert time[-1] == pytest.approx(9e-9, rel=1e-12)
    assert vectors["v(port)"][0] == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("case, reason", [
    ("tones_truncated.txt", "truncated"),
    ("tones_garbled.txt", "is not a number"),
    ("tones_nan.txt", "is not a number"),
    ("tones_header.txt", "header"),
    ("tones_columns.txt", "columns"),
    ("tones_span.txt", "before the window end"),
    ("tones_order.txt", "does not increase"),
    ("tones_missing.txt", "not found"),
])
def test_broken_case_raises(case, reason):
    with pytest.raises(SpiceOutputError, match=reason):
        tones.read_transient(CASES / case, tones.VECTORS, 1e-9, 8e-9)


def test_empty_and_header_only_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SpiceOutputError, match="empty"):
        tones.read_transient(empty, tones.VECTORS, 1e-9, 8e-9)
    header = tmp_path / "header.txt"
    header.write_text((CASES / "tones_valid.txt").read_text().split("\n")[0] + "\n")
    with pytest.raises(SpiceOutputError, match="too few"):
        tones.read_transient(header, tones.VECTORS, 1e-9, 8e-9)


def test_window_before_data_raises():
    with pytest.raises(SpiceOutputError, match="after the window start"):
        tones.read_transient(CASES / "tones_valid.txt", tones.VECTORS, -1e-9, 8e-9)


# ONE TONE
def test_sine_power(tmp_path):
    time = time_grid()
    emf = cosine(time, 2 * matched_amplitude(-30), 5e9)
    port = cosine(time, 0.1, 5e9, 0.3) + 1e-5
    path = write_wrdata(tmp_path / "tone.txt", time, [emf, port])

    figures = tones.tone_figures(path)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.1 ** 2 / (2 * R)), abs=0.01)
    assert figures["gain_db"] == pytest.approx(dbm(0.1 ** 2 / (2 * R)) + 30, abs=0.01)


def test_tone_level_mismatch_raises(tmp_path):
    time = time_grid()
    emf = cosine(time, matched_amplitude(-30), 5e9)  # half the EMF
    path = write_wrdata(tmp_path / "tone.txt", time, [emf, cosine(time, 0.1, 5e9)])
    with pytest.raises(ValueError, match="available"):
        tones.tone_figures(path)


def test_tone_drift_raises(tmp_path):
    time = time_grid()
    emf = cosine(time, 2 * matched_amplitude(-30), 5e9)
    start = tones.TONE_REFERENCE_WINDOW[0] - 140e-9
    envelope = 0.1 * (1 - 0.2 * np.exp(-(time - start) / 40e-9))
    path = write_wrdata(tmp_path / "tone.txt", time, [emf, envelope * np.cos(2 * np.pi * 5e9 * time)])
    with pytest.raises(ValueError, match="bias has not settled"):
        tones.tone_figures(path)


def test_tone_dc_raises(tmp_path):
    time = time_grid()
    emf = cosine(time, 2 * matched_amplitude(-30), 5e9)
    path = write_wrdata(tmp_path / "tone.txt", time, [emf, cosine(time, 0.1, 5e9) + 0.005])
    with pytest.raises(ValueError, match="DC block"):
        tones.tone_figures(path)


def test_off_bin_frequency_raises():
    time = time_grid()
    with pytest.raises(ValueError, match="not a bin"):
        tones.measure_tone(time, cosine(time, 1, 5.025e9), cosine(time, 1, 5.025e9),
                           tones.TONE_WINDOW, 5.025e9)


def test_coarse_steps_raise():
    time = np.linspace(SPAN[0], SPAN[1], 2801)  # 25 ps
    with pytest.raises(ValueError, match="coarser"):
        tones.measure_tone(time, cosine(time, 1, 5e9), cosine(time, 1, 5e9), tones.TONE_WINDOW)


# TWO TONES
def test_cubic_iip3(tmp_path):
    a1, a3 = 6.0, -8.0
    iip3_amplitude = math.sqrt(4 * a1 / (3 * abs(a3)))
    expected = dbm(iip3_amplitude ** 2 / (2 * R))  # 10 dBm

    paths = [cubic_level(tmp_path / f"level{number}.txt", level, a1, a3, seed=number)
             for number, level in enumerate(tones.TWOTONE_PAVAIL_DBM)]
    figures = tones.twotone_figures(paths)

    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_slope_lower_db_per_db"] == pytest.approx(3, abs=0.01)
    assert figures["im3_slope_upper_db_per_db"] == pytest.approx(3, abs=0.01)
    assert figures["gain_3g4_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)


@pytest.mark.parametrize("lower, upper", [(40.0, 10.0), (10.0, 40.0)])
def test_worse_product_is_taken(tmp_path, lower, upper):
    gain = 5.0
    worse = dbm(gain / max(lower, upper) / (2 * R))
    better = dbm(gain / min(lower, upper) / (2 * R))

    paths = [shaped_level(tmp_path / f"level{number}.txt", level, gain, lower, upper, number)
             for number, level in enumerate(tones.TWOTONE_PAVAIL_DBM)]
    figures = tones.twotone_figures(paths)

    assert figures["iip3_dbm"] == pytest.approx(worse, abs=0.05)
    assert worse < better - 5
    if lower > upper:
        assert figures["iip3_lower_dbm"] == pytest.approx(worse, abs=0.05)
        assert figures["iip3_upper_dbm"] == pytest.approx(better, abs=0.05)
    else:
        assert figures["iip3_upper_dbm"] == pytest.approx(worse, abs=0.05)
        assert figures["iip3_lower_dbm"] == pytest.approx(better, abs=0.05)


def test_intercept_is_the_mean_of_fixed_slope_lines():
    def level(pin, im3):
        return tones.TwoToneLevel(pavail_dbm=(pin, pin), gain_db=(15.0, 15.0),
                                  im3_dbm=(im3, im3), floor_dbm=-200.0,
                                  port_dc=0.0, port_amplitude=1.0)

    # single-level intercepts 9 and 10 dBm
    levels = [level(-45, 3 * -45 - 2 * 9 + 15), level(-40, 3 * -40 - 2 * 10 + 15)]
    (lower, upper), (slope, _) = tones.intercept(levels)
    assert lower == pytest.approx(9.5, abs=1e-9)
    assert upper == pytest.approx(9.5, abs=1e-9)
    assert slope == pytest.approx(2.6, abs=1e-9)


def test_quadratic_im3_is_refused(tmp_path):
    paths = []
    for number, level in enumerate(tones.TWOTONE_PAVAIL_DBM):
        # IM3 growing 2 dB per dB
        scale = matched_amplitude(level) ** -1
        paths.append(shaped_level(tmp_path / f"level{number}.txt", level, 5.0,
                                  10.0 * scale, 10.0 * scale, number))
    with pytest.raises(ValueError, match="small-signal"):
        tones.twotone_figures(paths)


def test_im3_under_the_floor_is_refused(tmp_path):
    rng = np.random.default_rng(3)
    paths = []
    for number, level in enumerate(tones.TWOTONE_PAVAIL_DBM):
        path = shaped_level(tmp_path / f"level{number}.txt", level, 5.0, 1.0, 1.0, number)
        time, vectors = tones.read_transient(path, tones.VECTORS, *TWOTONE_SPAN)
        noisy = vectors["v(port)"] + 1e-6 * rng.standard_normal(len(time))
        paths.append(write_wrdata(path, time, [vectors["v(src)"], noisy]))
    with pytest.raises(ValueError, match="floor"):
        tones.twotone_figures(paths)


# POST SCRIPT
def test_post_script_tone(tmp_path):
    time = time_grid()
    emf = cosine(time, 2 * matched_amplitude(-30), 5e9)
    write_wrdata(tmp_path / tones.TONE_FILE, time, [emf, cosine(time, 0.05, 5e9)])
    result = run_post("tone", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(dbm(0.05 ** 2 / (2 * R)) + 30, abs=0.01)


def test_post_script_twotone(tmp_path):
    for number, (name, level) in enumerate(zip(tones.TWOTONE_FILES, tones.TWOTONE_PAVAIL_DBM)):
        cubic_level(tmp_path / name, level, 6.0, -8.0, seed=number)
    result = run_post("twotone", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["iip3_dbm"] == pytest.approx(10.0, abs=0.1)


def test_post_script_fails_on_a_broken_file(tmp_path):
    (tmp_path / tones.TONE_FILE).write_text((CASES / "tones_truncated.txt").read_text())
    result = run_post("tone", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_post_script_fails_on_a_missing_file(tmp_path):
    cubic_level(tmp_path / tones.TWOTONE_FILES[0], tones.TWOTONE_PAVAIL_DBM[0], 6.0, -8.0, 0)
    result = run_post("twotone", tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_post_script_needs_its_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "rfmeas.tones", "tone"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert run_post("sparam", tmp_path).returncode == 2
