import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .entry import post_main
from .spice import read_table

TONE_HZ = 5e9
VECTORS = ("time", "v(en)", "v(src)", "v(port)")  # EN pin, source EMF, port voltage
REFERENCE_EDGE = "v(xsupply.refon)"  # the bias generator's enable, in place of EN

# RUNS
WAKE_FILE = "wakeup_en.txt"  # from power-down, EN and the reference rising
ACTIVE_FILE = "wakeup_active.txt"  # the same deck started active, the reference
SUPPLY_FILE = "wakeup_supply.txt"  # EN raised 200 ns into the supply ramp
LATE_FILE = "wakeup_late.txt"  # EN 1 us before the reference, dated from the reference
SHORT_FILE = "wakeup_short.txt"  # EN back high after 1 us of power-down

# WINDOWS
# Each window holds five periods of the tone and is dated by its end, so a
# settling time is never read earlier than the disturbance that set it.
SAMPLE_STEP = 1e-12  # 200 samples a period
WINDOW = 1e-9
SLIDE_STEP = 10e-12
MIN_POINTS_PER_PERIOD = 10  # simulator steps per period after the tone start

# LIMITS
GAIN_DB = 0.2
PHASE_DEG = 2.0
SETTLED_TAIL = 20e-9  # inside tolerance up to the end of the run
REFERENCE_FROM = 10e-9  # after the tone start, where the started-active run must be steady
REFERENCE_DB = 0.05
REFERENCE_DEG = 0.5
SOURCE_STEADY_DB = 0.1
MIN_EMF = 1e-6
START_FRACTION = 1e-3  # of the peak EMF, where the tone leaves zero


@dataclass(frozen=True)
class Run:
    name: str
    time: np.ndarray
    en: np.ndarray
    source: np.ndarray
    port: np.ndarray


@dataclass(frozen=True)
class Response:
    start: float  # tone start, s
    lag: np.ndarray  # end of each window after the tone start, s
    gain: np.ndarray  # complex port voltage over source EMF per window


# READER
def read_run(path, edge="v(en)"):
    """One run's columns. edge names the column whose rise dates the wake-up."""
    data = read_table(path, [VECTORS[0], edge, *VECTORS[2:]], min_rows=4)
    return Run(Path(path).name, *data.T)


# EDGES
def tone_start(run):
    """Last simulator point before the source EMF leaves zero."""
    peak = float(np.max(np.abs(run.source)))
    if peak < MIN_EMF:
        raise ValueError(f"{run.name}: the tone never starts (v(src) peaks at {peak:.3g} V)")
    first = int(np.argmax(np.abs(run.source) > START_FRACTION * peak))
    if first == 0:
        raise ValueError(f"{run.name}: v(src) is not zero at the first point, so the tone start is unknown")
    return float(run.time[first - 1])


def enable_time(run):
    """Time at which EN crosses half its final value, interpolated between points."""
    half = run.en[-1] / 2
    if not run.en[0] < half:
        raise ValueError(
            f"{run.name}: EN goes from {run.en[0]:.4g} to {run.en[-1]:.4g} V and never rises")
    above = run.en > half
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rising) != 1 or len(falling):
        raise ValueError(
            f"{run.name}: EN crosses half its final value {len(rising) + len(falling)} times, not once")
    index = rising[0]
    fraction = (half - run.en[index]) / (run.en[index + 1] - run.en[index])
    return float(run.time[index] + fraction * (run.time[index + 1] - run.time[index]))


# SLIDING WINDOWS
def sliding_phasors(samples):
    """Peak phasor of the tone in every window of a uniform record, by the sum
    over whole periods, which rejects DC and the harmonics."""
    count = int(round(WINDOW / SAMPLE_STEP))
    stride = int(round(SLIDE_STEP / SAMPLE_STEP))
    turns = np.exp(-2j * np.pi * TONE_HZ * SAMPLE_STEP * np.arange(len(samples)))
    running = np.concatenate(([0], np.cumsum(samples * turns)))
    first = np.arange(0, len(samples) - count + 1, stride)
    return (first + count) * SAMPLE_STEP, 2 * (running[first + count] - running[first]) / count


def response(run):
    start = tone_start(run)
    span = run.time[-1] - start
    if span < WINDOW + SETTLED_TAIL:
        raise ValueError(
            f"{run.name}: the run holds {span * 1e9:.3g} ns after the tone start, less than "
            f"one {WINDOW * 1e9:g} ns window and the {SETTLED_TAIL * 1e9:g} ns settled tail")

    after = run.time >= start
    largest = 1 / (TONE_HZ * MIN_POINTS_PER_PERIOD)
    coarsest = float(np.max(np.diff(run.time[after])))
    if coarsest > largest * (1 + 1e-9):
        raise ValueError(
            f"{run.name}: time step {coarsest:.3g} s after the tone start is coarser than {largest:.3g} s")

    # Cubic splines keep the resampling error far below the tolerances at ten
    # points a period, where linear interpolation would not.
    grid = start + SAMPLE_STEP * np.arange(int(span / SAMPLE_STEP) + 1)
    source = CubicSpline(run.time[after], run.source[after])(grid)
    port = CubicSpline(run.time[after], run.port[after])(grid)
    lag, source_phasors = sliding_phasors(source)
    _, port_phasors = sliding_phasors(port)

    level = 20 * np.log10(np.abs(source_phasors) / np.median(np.abs(source_phasors)))
    if np.max(np.abs(level)) > SOURCE_STEADY_DB:
        raise ValueError(
            f"{run.name}: the source tone moves by {np.max(np.abs(level)):.3g} dB after its start")
    return Response(start=start, lag=lag, gain=port_phasors / source_phasors)


# COMPARISON
def deviation(gain, reference):
    # A port still silent in power-down reads as minus infinity dB, which is outside
    ratio = gain / reference
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def check_reference(reference, name):
    steady = reference.lag >= REFERENCE_FROM
    gain_db, phase_deg = deviation(reference.gain[steady], reference.gain[-1])
    if np.max(np.abs(gain_db)) > REFERENCE_DB or np.max(np.abs(phase_deg)) > REFERENCE_DEG:
        raise ValueError(
            f"{name}: the reference is not steady, it moves by {np.max(np.abs(gain_db)):.3g} dB "
            f"and {np.max(np.abs(phase_deg)):.3g} degrees from {REFERENCE_FROM * 1e9:g} ns after "
            f"the tone start to the end")


def settling_lag(run, reference):
    """Window end after the tone start from which the gain stays within
    tolerance of the reference at the same lag, up to a settled tail."""
    count = min(len(run.lag), len(reference.lag))
    lag = run.lag[:count]
    gain_db, phase_deg = deviation(run.gain[:count], reference.gain[:count])
    outside = np.flatnonzero((np.abs(gain_db) > GAIN_DB) | (np.abs(phase_deg) > PHASE_DEG))
    last = outside[-1] if len(outside) else -1
    if last + 1 == count:
        raise ValueError(
            f"the gain is {gain_db[-1]:.3g} dB and {phase_deg[-1]:.3g} degrees from the "
            f"reference in the last window, so it never settles")

    settled = lag[last + 1]
    if lag[-1] - settled < SETTLED_TAIL:
        raise ValueError(
            f"the gain is within {GAIN_DB:g} dB and {PHASE_DEG:g} degrees of the reference for "
            f"only the last {(lag[-1] - settled) * 1e9:.3g} ns, not {SETTLED_TAIL * 1e9:g} ns, "
            f"so it has not settled")
    return settled


def wakeup_time(run, reference):
    """Settling time from EN's half-swing crossing."""
    measured = response(run)
    try:
        settled = settling_lag(measured, reference)
    except ValueError as error:
        raise ValueError(f"{run.name}: {error}") from None
    return measured.start + settled - enable_time(run)


def wakeup_figures(directory):
    directory = Path(directory)
    active = read_run(directory / ACTIVE_FILE)
    reference = response(active)
    check_reference(reference, active.name)
    return {
        "time_ns": wakeup_time(read_run(directory / WAKE_FILE), reference) * 1e9,
        "supply_time_ns": wakeup_time(read_run(directory / SUPPLY_FILE), reference) * 1e9,
        "late_reference_ns": wakeup_time(
            read_run(directory / LATE_FILE, edge=REFERENCE_EDGE), reference) * 1e9,
        "short_powerdown_ns": wakeup_time(read_run(directory / SHORT_FILE), reference) * 1e9,
        "active_gain_db": float(20 * np.log10(2 * np.abs(reference.gain[-1]))),
    }


# POST SCRIPT
def main(argv=None):
    # The module serves one bench, so its name may be left out
    argv = sys.argv[1:] if argv is None else argv
    return post_main("rfmeas.wakeup", {"wakeup": wakeup_figures}, argv or ["wakeup"])


if __name__ == "__main__":
    sys.exit(main())
