import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .entry import post_main
from .spice import SpiceOutputError, read_table

SOURCE_OHMS = 50.0
PORT_OHMS = 50.0
VECTORS = ("v(src)", "v(port)")  # source EMF, port voltage

# TONE BENCH
TONE_FILE = "tone.txt"
TONE_HZ = 5e9
TONE_PAVAIL_DBM = -30.0

# TWO-TONE BENCH
TWOTONE_FILES = ("twotone_1.txt", "twotone_2.txt")
TWOTONE_HZ = (3.4e9, 3.5e9)
TWOTONE_PAVAIL_DBM = (-45.0, -40.0)  # per tone, one entry per file

# WINDOWS
# The figures come from the last window, and the window 40 ns earlier must
# agree with it. The tone bench starts its tone at 200 ns after a supply ramp
# and stops at 400 ns; its gain moved by at most 0.0007 dB between the two
# windows, at slow_hot. The two-tone bench starts from the operating point
# with its tones at 0 s and stops at 200 ns. There the tones' rectified
# current moves VCAS with a time constant near 40 ns at slow_hot, and IM3 at
# -40 dBm moved by 0.004 dB between the windows ending at 160 and 200 ns.
TONE_WINDOW = (380e-9, 400e-9)
TONE_REFERENCE_WINDOW = (340e-9, 360e-9)
TWOTONE_WINDOW = (180e-9, 200e-9)
TWOTONE_REFERENCE_WINDOW = (140e-9, 160e-9)

# LIMITS
SAMPLE_STEP = 1e-12  # uniform grid for the FFT
MIN_POINTS_PER_PERIOD = 50  # simulator steps per period of the highest tone
TIME_TOLERANCE = 1e-15
BIN_TOLERANCE = 1e-6
LEVEL_TOLERANCE_DB = 0.01
SETTLED_GAIN_DB = 0.01
SETTLED_IM3_DB = 0.1  # over 40 ns
DC_FRACTION = 0.01
FLOOR_MARGIN_DB = 40.0
SLOPE_TOLERANCE = 0.3


# READER
def read_transient(path, vectors, start, stop):
    """Time and vectors of a wrdata file written with wr_singlescale and
    wr_vecnames, checked whole before anything is returned."""
    vectors = [name.lower() for name in vectors]
    data = read_table(path, ["time"] + vectors, min_rows=4)
    time = data[:, 0]

    # TIME SPAN
    if time[0] > start + TIME_TOLERANCE:
        raise SpiceOutputError(
            path, f"data starts at {time[0]:.6g} s, after the window start {start:.6g} s")
    if time[-1] < stop - TIME_TOLERANCE:
        raise SpiceOutputError(
            path, f"data stops at {time[-1]:.6g} s, before the window end {stop:.6g} s")

    return time, {name: data[:, 1 + index] for index, name in enumerate(vectors)}


# SPECTRUM
@dataclass(frozen=True)
class Spectrum:
    resolution: float
    phasors: np.ndarray  # peak amplitude per bin, DC in bin 0

    def bin(self, frequency):
        position = frequency / self.resolution
        index = int(round(position))
        if abs(position - index) > BIN_TOLERANCE or not 0 < index < len(self.phasors):
            raise ValueError(
                f"{frequency:.6g} Hz is not a bin of a {1 / self.resolution:.6g} s window")
        return index

    def amplitude(self, frequency):
        return float(abs(self.phasors[self.bin(frequency)]))

    @property
    def dc(self):
        return float(self.phasors[0].real)


def spectrum(time, values, start, stop, max_step=None):
    """FFT of a window of a waveform on the simulator's own time points.

    The points are resampled on a uniform grid by a cubic spline, whose error
    stays far below that of linear interpolation at a few dozen points per
    period. The window must hold a whole number of periods of every tone read.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty")
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise ValueError(
            f"waveform from {time[0]:.6g} to {time[-1]:.6g} s does not cover "
            f"the window {start:.6g} to {stop:.6g} s")

    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    if max_step is not None:
        coarsest = float(np.max(np.diff(time[inside]))) if inside.sum() > 1 else math.inf
        if coarsest > max_step * (1 + 1e-9):
            raise ValueError(
                f"time step {coarsest:.3g} s in the window is coarser than {max_step:.3g} s")

    width = stop - start
    count = int(round(width / SAMPLE_STEP))
    grid = start + width * np.arange(count) / count
    samples = CubicSpline(time, values)(grid)

    phasors = np.fft.rfft(samples) / count
    phasors[1:] *= 2
    return Spectrum(resolution=1 / width, phasors=phasors)


def power_dbm(amplitude, ohms=PORT_OHMS):
    if amplitude == 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def available_dbm(emf_amplitude, ohms=SOURCE_OHMS):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * ohms) / 1e-3)


def largest_step(frequencies):
    return 1 / (max(frequencies) * MIN_POINTS_PER_PERIOD)


def check_level(name, measured_dbm, nominal_dbm):
    if abs(measured_dbm - nominal_dbm) > LEVEL_TOLERANCE_DB:
        raise ValueError(
            f"{name} source tone is {measured_dbm:.4f} dBm available, "
            f"not the {nominal_dbm:g} dBm that the figures assume")


def check_dc_block(result, label):
    # A DC block still charging drives a DC current into the port resistor.
    if abs(result.port_dc) > DC_FRACTION * result.port_amplitude:
        raise ValueError(
            f"{label}: port holds {result.port_dc:.3g} V DC against a "
            f"{result.port_amplitude:.3g} V tone, the DC block has not settled")


# ONE TONE
@dataclass(frozen=True)
class ToneResult:
    pavail_dbm: float
    pout_dbm: float
    gain_db: float
    port_dc: float
    port_amplitude: float


def measure_tone(time, emf, port, window, frequency=TONE_HZ):
    step = largest_step([frequency])
    source = spectrum(time, emf, *window, max_step=step)
    output = spectrum(time, port, *window, max_step=step)
    pavail = available_dbm(source.amplitude(frequency))
    pout = power_dbm(output.amplitude(frequency))
    return ToneResult(pavail_dbm=pavail, pout_dbm=pout, gain_db=pout - pavail,
                      port_dc=output.dc, port_amplitude=output.amplitude(frequency))


def tone_figures(path, window=TONE_WINDOW, reference=TONE_REFERENCE_WINDOW,
                 frequency=TONE_HZ, nominal_dbm=TONE_PAVAIL_DBM):
    time, vectors = read_transient(path, VECTORS, min(window[0], reference[0]),
                                   max(window[1], reference[1]))
    final = measure_tone(time, vectors["v(src)"], vectors["v(port)"], window, frequency)
    earlier = measure_tone(time, vectors["v(src)"], vectors["v(port)"], reference, frequency)

    check_level("the", final.pavail_dbm, nominal_dbm)
    for result, label in ((final, "final window"), (earlier, "reference window")):
        check_dc_block(result, label)
    drift = final.gain_db - earlier.gain_db
    if abs(drift) > SETTLED_GAIN_DB:
        raise ValueError(
            f"gain moved by {drift:.4f} dB between the reference and final windows, "
            f"the bias has not settled")

    return {
        "gain_db": final.gain_db,
        "pout_dbm": final.pout_dbm,
        "settle_gain_db": drift,
    }


# TWO TONES
def im3_frequencies(frequencies):
    lower, upper = frequencies
    return 2 * lower - upper, 2 * upper - lower


@dataclass(frozen=True)
class TwoToneLevel:
    pavail_dbm: tuple  # per tone
    gain_db: tuple  # lower tone, upper tone
    im3_dbm: tuple  # output power of the lower and upper product
    floor_dbm: float
    port_dc: float
    port_amplitude: float

    @property
    def pin_dbm(self):
        return float(np.mean(self.pavail_dbm))

    @property
    def im3_input_dbm(self):
        # referred to the input by the mean gain of the two tones
        gain = float(np.mean(self.gain_db))
        return tuple(power - gain for power in self.im3_dbm)


def measure_two_tone(time, emf, port, window, frequencies=TWOTONE_HZ):
    products = im3_frequencies(frequencies)
    step = largest_step(list(frequencies) + list(products))
    source = spectrum(time, emf, *window, max_step=step)
    output = spectrum(time, port, *window, max_step=step)

    pavail = tuple(available_dbm(source.amplitude(f)) for f in frequencies)
    gain = tuple(power_dbm(output.amplitude(f)) - p for f, p in zip(frequencies, pavail))
    im3 = tuple(power_dbm(output.amplitude(f)) for f in products)

    # Every mixing product of the two tones lies on a multiple of their
    # spacing. With a window of at least two beat periods, the bins halfway
    # between hold only what is not periodic, so their median is the floor.
    spacing = frequencies[1] - frequencies[0]
    beats = round(spacing / output.resolution)
    if beats < 2 or abs(spacing / output.resolution - beats) > BIN_TOLERANCE:
        raise ValueError(
            f"window of {1 / output.resolution:.6g} s is not a whole number "
            f"of at least two beat periods")
    top = min(len(output.phasors) - 1, output.bin(max(products)) * 3)
    between = [index for index in range(1, top) if index % beats]
    floor = power_dbm(float(np.median(np.abs(output.phasors[between]))))

    return TwoToneLevel(pavail_dbm=pavail, gain_db=gain, im3_dbm=im3, floor_dbm=floor,
                        port_dc=output.dc,
                        port_amplitude=min(output.amplitude(f) for f in frequencies))


def intercept(levels):
    """Input IP3 of each product and the IM3 slopes from two or more levels.

    The fundamental and the IM3 product are fitted, by least squares over the
    levels, with lines of the small-signal slopes 1 and 3 in dB per dB. They
    meet at the mean of the single-level intercepts Pin + (Pin - Pim3,in)/2.
    The measured slope is returned so that the caller can check that the
    levels lie where those slopes hold.
    """
    if len(levels) < 2:
        raise ValueError("the slope needs at least two input levels")
    pin = np.array([level.pin_dbm for level in levels])
    if np.ptp(pin) < 1:
        raise ValueError("input levels less than 1 dB apart")

    iip3, slope = [], []
    for product in range(2):
        referred = np.array([level.im3_input_dbm[product] for level in levels])
        output = np.array([level.im3_dbm[product] for level in levels])
        iip3.append(float(np.mean(pin + (pin - referred) / 2)))
        slope.append(float(np.polyfit(pin, output, 1)[0]))
    return tuple(iip3), tuple(slope)


def twotone_figures(paths, window=TWOTONE_WINDOW, reference=TWOTONE_REFERENCE_WINDOW,
                    frequencies=TWOTONE_HZ, nominal_dbm=TWOTONE_PAVAIL_DBM):
    if len(paths) != len(nominal_dbm):
        raise ValueError(f"{len(paths)} files for {len(nominal_dbm)} input levels")
    span = (min(window[0], reference[0]), max(window[1], reference[1]))

    levels, settle, margin = [], 0.0, math.inf
    for path, nominal in zip(paths, nominal_dbm):
        time, vectors = read_transient(path, VECTORS, *span)
        final = measure_two_tone(time, vectors["v(src)"], vectors["v(port)"],
                                 window, frequencies)
        earlier = measure_two_tone(time, vectors["v(src)"], vectors["v(port)"],
                                   reference, frequencies)
        name = Path(path).name

        for tone, measured in zip(("lower", "upper"), final.pavail_dbm):
            check_level(f"{name}: {tone}", measured, nominal)
        for result, label in ((final, "final window"), (earlier, "reference window")):
            check_dc_block(result, f"{name}, {label}")

        lowest = min(final.im3_dbm) - final.floor_dbm
        if lowest < FLOOR_MARGIN_DB:
            raise ValueError(
                f"{name}: an IM3 product is only {lowest:.1f} dB above the "
                f"{final.floor_dbm:.1f} dBm numerical floor")

        gain_drift = max(abs(a - b) for a, b in zip(final.gain_db, earlier.gain_db))
        im3_drift = max(abs(a - b) for a, b in zip(final.im3_dbm, earlier.im3_dbm))
        if gain_drift > SETTLED_GAIN_DB or im3_drift > SETTLED_IM3_DB:
            raise ValueError(
                f"{name}: gain moved by {gain_drift:.4f} dB and IM3 by {im3_drift:.3f} dB "
                f"between the reference and final windows, the bias has not settled")

        levels.append(final)
        settle = max(settle, im3_drift)
        margin = min(margin, lowest)

    (iip3_lower, iip3_upper), (slope_lower, slope_upper) = intercept(levels)
    for name, slope in (("lower", slope_lower), ("upper", slope_upper)):
        if abs(slope - 3) > SLOPE_TOLERANCE:
            raise ValueError(
                f"{name} IM3 rises {slope:.2f} dB per dB, so the input levels "
                f"are outside the small-signal region")

    figures = {
        "iip3_dbm": min(iip3_lower, iip3_upper),
        "iip3_lower_dbm": iip3_lower,
        "iip3_upper_dbm": iip3_upper,
        "im3_slope_lower_db_per_db": slope_lower,
        "im3_slope_upper_db_per_db": slope_upper,
        "gain_3g4_db": levels[0].gain_db[0],
        "gain_3g5_db": levels[0].gain_db[1],
    }
    for number, level in enumerate(levels, start=1):
        figures[f"pin_{number}_dbm"] = level.pin_dbm
        figures[f"im3_lower_{number}_dbm"] = level.im3_dbm[0]
        figures[f"im3_upper_{number}_dbm"] = level.im3_dbm[1]
    figures["im3_floor_margin_db"] = margin
    figures["settle_im3_db"] = settle
    return figures


# POST SCRIPT
def main(argv=None):
    return post_main("rfmeas.tones", {
        "tone": lambda directory: tone_figures(directory / TONE_FILE),
        "twotone": lambda directory: twotone_figures(
            [directory / name for name in TWOTONE_FILES]),
    }, argv)


if __name__ == "__main__":
    sys.exit(main())
