import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas import SpiceOutputError
from rfmeas import wakeup
import postrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = wakeup.TONE_HZ
EMF = 0.02  # -30 dBm available from 50 ohm
GAIN = 3.1 * np.exp(-1j * np.radians(40))  # port voltage over EMF, started active
EN_VOLTS = 2.5
EN_START = 20e-9  # EN edge and tone start, so EN crosses half its swing at 20.5 ns
EN_HALF = EN_START + 0.5e-9
STOP = 90e-9
STEP = 5e-12
WINDOW = wakeup.WINDOW


# WAVEFORMS
def time_grid(seed):
    # Simulator-like points around a 5 ps step, with a breakpoint at the tone start
    rng = np.random.default_rng(seed)
    steps = STEP * (1 + 0.3 * rng.uniform(-1, 1, int(1.2 * STOP / STEP)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time < STOP - 0.2 * STEP], [EN_START, STOP])
    return time


def steps(gain_db=(), phase_deg=()):
    """Deviation from the reference as steps: (size, until) pairs, each
    holding from the tone start until its time."""
    def deviation(time):
        factor = np.ones_like(time, dtype=complex)
        for size, until in gain_db:
            factor *= np.where(time < until, 10 ** (size / 20), 1.0)
        for size, until in phase_deg:
            factor *= np.where(time < until, np.exp(1j * np.radians(size)), 1.0)
        return factor
    return deviation


def write_run(path, deviation=None, active=False, seed=1, tone=True, stop=STOP, edge="v(en)"):
    time = time_grid(seed)
    time = time[time <= stop]
    if active:
        en = np.full_like(time, EN_VOLTS)
    else:
        en = EN_VOLTS * np.clip((time - EN_START) / 1e-9, 0, 1)
    on = time > EN_START
    phase = 2 * np.pi * FREQUENCY * (time - EN_START)
    source = np.where(on, EMF * np.sin(phase), 0.0) if tone else np.zeros_like(time)
    gain = GAIN * (deviation(time) if deviation else 1.0)
    port = 0.05 + np.where(on, EMF * np.abs(gain) * np.sin(phase + np.angle(gain)), 0.0)
    if not tone:
        port = np.full_like(time, 0.05)

    lines = [" ".join((wakeup.VECTORS[0], edge, *wakeup.VECTORS[2:]))]
    for row in zip(time, en, source, port):
        lines.append(" ".join(f"{value: .15e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def folder(tmp_path, wake=None, supply=None, reference=None, late=None, short=None):
    write_run(tmp_path / wakeup.ACTIVE_FILE, reference, active=True, seed=2)
    write_run(tmp_path / wakeup.WAKE_FILE, wake, seed=3)
    write_run(tmp_path / wakeup.SUPPLY_FILE, supply, seed=4)
    write_run(tmp_path / wakeup.LATE_FILE, late, seed=5, edge=wakeup.REFERENCE_EDGE)
    write_run(tmp_path / wakeup.SHORT_FILE, short, seed=6)
    return tmp_path


def reference(tmp_path):
    path = write_run(tmp_path / wakeup.ACTIVE_FILE, active=True, seed=2)
    return wakeup.response(wakeup.read_run(path))


def measured(tmp_path, deviation):
    return wakeup.wakeup_time(wakeup.read_run(write_run(tmp_path / "run.txt", deviation, seed=3)),
                              reference(tmp_path))


def assert_within_one_window(figure, step_time):
    # A window is dated by its end, so the figure lies up to one window (and
    # one slide) after the step
    assert step_time - EN_HALF < figure <= step_time - EN_HALF + WINDOW + wakeup.SLIDE_STEP


# EDGES
def test_tone_start_and_en_crossing(tmp_path):
    run = wakeup.read_run(write_run(tmp_path / "run.txt"))
    assert wakeup.tone_start(run) == pytest.approx(EN_START, abs=1e-15)
    assert wakeup.enable_time(run) == pytest.approx(EN_HALF, abs=1e-13)


def test_tone_that_never_starts_fails(tmp_path):
    run = wakeup.read_run(write_run(tmp_path / "run.txt", tone=False))
    with pytest.raises(ValueError, match="never starts"):
        wakeup.response(run)


def test_en_that_never_rises_fails(tmp_path):
    run = wakeup.read_run(write_run(tmp_path / "run.txt", active=True))
    with pytest.raises(ValueError, match="never rises"):
        wakeup.enable_time(run)


# STEPS
def test_gain_of_the_reference(tmp_path):
    response = reference(tmp_path)
    assert np.abs(response.gain[-1]) == pytest.approx(abs(GAIN), rel=1e-4)
    assert np.angle(response.gain[-1]) == pytest.approx(np.angle(GAIN), abs=1e-4)


def test_no_deviation_reads_one_window(tmp_path):
    figure = measured(tmp_path, None)
    assert figure == pytest.approx(EN_START + WINDOW - EN_HALF, abs=1e-13)


def test_amplitude_step(tmp_path):
    figure = measured(tmp_path, steps(gain_db=[(-1.0, 47e-9)]))
    assert_within_one_window(figure, 47e-9)


def test_phase_step(tmp_path):
    figure = measured(tmp_path, steps(phase_deg=[(5.0, 38e-9)]))
    assert_within_one_window(figure, 38e-9)


@pytest.mark.parametrize("deviation, last", [
    (steps(phase_deg=[(-8.0, 30e-9)], gain_db=[(0.5, 52e-9)]), 52e-9),
    (steps(gain_db=[(-3.0, 33e-9)], phase_deg=[(2.5, 45e-9)]), 45e-9),
])
def test_later_of_two_steps_is_reported(tmp_path, deviation, last):
    assert_within_one_window(measured(tmp_path, deviation), last)


def test_deviation_within_tolerance_is_settled(tmp_path):
    # 0.15 dB and 1.5 degrees lie inside 0.2 dB and 2 degrees
    deviation = steps(gain_db=[(-2.0, 36e-9), (0.15, STOP + 1)], phase_deg=[(1.5, STOP + 1)])
    assert_within_one_window(measured(tmp_path, deviation), 36e-9)


@pytest.mark.parametrize("deviation", [
    steps(gain_db=[(0.3, STOP + 1)]),
    steps(phase_deg=[(-3.0, STOP + 1)]),
])
def test_deviation_outside_tolerance_never_settles(tmp_path, deviation):
    with pytest.raises(ValueError, match="never settles"):
        measured(tmp_path, deviation)


def test_settling_too_late_for_the_tail_fails(tmp_path):
    # inside tolerance for the last 15 ns only, not the end of the run
    with pytest.raises(ValueError, match="has not settled"):
        measured(tmp_path, steps(gain_db=[(-1.0, STOP - 15e-9)]))


def test_start_transient_of_both_runs_is_not_counted(tmp_path):
    transient = steps(gain_db=[(-6.0, EN_START + 3e-9)], phase_deg=[(30.0, EN_START + 3e-9)])
    active = write_run(tmp_path / wakeup.ACTIVE_FILE, transient, active=True, seed=2)
    run = write_run(tmp_path / "run.txt", transient, seed=3)
    figure = wakeup.wakeup_time(wakeup.read_run(run), wakeup.response(wakeup.read_run(active)))
    assert figure == pytest.approx(EN_START + WINDOW - EN_HALF, abs=1e-13)


def test_reference_that_is_not_steady_fails(tmp_path):
    drifting = steps(gain_db=[(0.1, STOP - 10e-9)])
    response = wakeup.response(wakeup.read_run(
        write_run(tmp_path / wakeup.ACTIVE_FILE, drifting, active=True)))
    with pytest.raises(ValueError, match="reference is not steady"):
        wakeup.check_reference(response, wakeup.ACTIVE_FILE)


def test_run_too_short_for_the_tail_fails(tmp_path):
    run = wakeup.read_run(write_run(tmp_path / "run.txt", stop=EN_START + 15e-9))
    with pytest.raises(ValueError, match="settled tail"):
        wakeup.response(run)


def test_coarse_steps_fail(tmp_path):
    path = write_run(tmp_path / "run.txt")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-40:10]) + lines[-1])
    with pytest.raises(ValueError, match="coarser"):
        wakeup.response(wakeup.read_run(path))


# BROKEN FILES
@pytest.mark.parametrize("case, reason", [
    ("wakeup_truncated.txt", "truncated"),
    ("wakeup_garbled.txt", "is not a number"),
    ("wakeup_columns.txt", "columns"),
    ("wakeup_nan.txt", "is not a number"),
    ("wakeup_order.txt", "does not increase"),
])
def test_broken_case_fails(case, reason):
    with pytest.raises(SpiceOutputError, match=reason):
        wakeup.read_run(CASES / case)


# POST SCRIPT
def run_module(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "rfmeas.wakeup", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_post_script(tmp_path):
    folder(tmp_path, wake=steps(gain_db=[(-1.0, 47e-9)]),
           supply=steps(phase_deg=[(4.0, 61e-9)], gain_db=[(-0.5, 42e-9)]),
           late=steps(gain_db=[(0.6, 55e-9)]), short=steps(phase_deg=[(-3.0, 33e-9)]))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = postrun.parse_figures(result.stdout)
    assert set(figures) == {"time_ns", "supply_time_ns", "late_reference_ns", "short_powerdown_ns",
                            "active_gain_db"}
    assert 47 - 20.5 < figures["time_ns"] <= 47 - 20.5 + 1.01
    assert 61 - 20.5 < figures["supply_time_ns"] <= 61 - 20.5 + 1.01
    assert 55 - 20.5 < figures["late_reference_ns"] <= 55 - 20.5 + 1.01
    assert 33 - 20.5 < figures["short_powerdown_ns"] <= 33 - 20.5 + 1.01
    assert figures["active_gain_db"] == pytest.approx(20 * np.log10(2 * abs(GAIN)), abs=1e-3)


def test_post_script_takes_its_bench_name(tmp_path):
    folder(tmp_path)
    result = postrun.run_post("rfmeas.wakeup", "wakeup", tmp_path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case", ["wakeup_truncated.txt", "wakeup_garbled.txt"])
def test_post_script_fails_on_a_broken_file(tmp_path, case):
    folder(tmp_path)
    shutil.copyfile(CASES / case, tmp_path / wakeup.SUPPLY_FILE)
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert wakeup.SUPPLY_FILE in result.stderr


def test_late_run_is_dated_from_the_reference_edge(tmp_path):
    folder(tmp_path)
    write_run(tmp_path / wakeup.LATE_FILE, seed=5)
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert wakeup.LATE_FILE in result.stderr


def test_post_script_fails_on_a_missing_file(tmp_path):
    folder(tmp_path)
    (tmp_path / wakeup.WAKE_FILE).unlink()
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


def test_post_script_fails_when_the_run_never_settles(tmp_path):
    folder(tmp_path, wake=steps(gain_db=[(-1.0, STOP - 5e-9)]))
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr
