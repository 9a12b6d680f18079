import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .entry import post_main
from .tones import VECTORS, available_dbm, check_level, power_dbm, read_transient, spectrum

TONE_HZ = 3.4e9
FILE_NAME = "compression_{}.txt"  # numbered from 1 in the order of LEVELS_DBM
LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -12.0, -10.0,
              -8.0, -7.0, -6.0, -5.0, -4.0, -2.0)  # available power, one per file

# WINDOWS
# The tone starts at 200 ns. A large tone shifts the bias, which settles with
# a time constant near 20 ns at slow_hot, so the gain is read from 60 ns after
# the start and checked against the window 20 ns before.
WINDOW = (260e-9, 270e-9)
REFERENCE_WINDOW = (240e-9, 250e-9)

# LIMITS
COMPRESSION_DB = 1.0
SMALL_SIGNAL_DB = 0.05  # gain spread of the two lowest levels
SETTLED_GAIN_DB = 0.05  # gain drift between the windows
MAX_STEP = 1 / (8 * TONE_HZ)  # the smallest tones get steps up to 21 ps


@dataclass(frozen=True)
class Level:
    pavail_dbm: float
    gain_db: float


def measure_level(path, nominal_dbm, window=WINDOW, reference=REFERENCE_WINDOW,
                  frequency=TONE_HZ):
    """Available power and power gain of the tone in the final window, after
    checking the source level and that the gain has settled."""
    name = Path(path).name
    time, vectors = read_transient(path, VECTORS, min(window[0], reference[0]),
                                   max(window[1], reference[1]))

    readings = []
    for span in (window, reference):
        source = spectrum(time, vectors["v(src)"], *span, max_step=MAX_STEP)
        port = spectrum(time, vectors["v(port)"], *span, max_step=MAX_STEP)
        pavail = available_dbm(source.amplitude(frequency))
        check_level(f"{name}: the", pavail, nominal_dbm)
        readings.append(Level(pavail_dbm=pavail,
                              gain_db=power_dbm(port.amplitude(frequency)) - pavail))

    final, earlier = readings
    drift = final.gain_db - earlier.gain_db
    if abs(drift) > SETTLED_GAIN_DB:
        raise ValueError(
            f"{name}: gain moved by {drift:.4f} dB between the reference and final "
            f"windows, the bias has not settled")
    return final


def compression_point(levels, compression_db=COMPRESSION_DB):
    """Available input power at which the gain has fallen compression_db below
    the gain of the lowest level.

    Between the two levels around the first crossing, the voltage gain ratio is
    interpolated linearly in input power (watts), which is exact for a cubic
    transfer.
    """
    if len(levels) < 3:
        raise ValueError(f"{len(levels)} input levels, at least 3 are needed")
    for lower, upper in zip(levels, levels[1:]):
        if not upper.pavail_dbm > lower.pavail_dbm:
            raise ValueError("input levels do not rise")

    small_signal = levels[0].gain_db
    spread = levels[1].gain_db - small_signal
    if abs(spread) > SMALL_SIGNAL_DB:
        raise ValueError(
            f"gain differs by {spread:.3f} dB between the two lowest levels, "
            f"so the lowest is not small-signal")

    def ratio(level):
        return 10 ** ((level.gain_db - small_signal) / 20)

    def watts(level):
        return 1e-3 * 10 ** (level.pavail_dbm / 10)

    target = 10 ** (-compression_db / 20)
    for lower, upper in zip(levels, levels[1:]):
        if ratio(upper) <= target:
            fraction = (ratio(lower) - target) / (ratio(lower) - ratio(upper))
            power = watts(lower) + fraction * (watts(upper) - watts(lower))
            return 10 * math.log10(power / 1e-3)

    deepest = small_signal - min(level.gain_db for level in levels)
    raise ValueError(
        f"gain falls by at most {deepest:.3f} dB up to {levels[-1].pavail_dbm:.1f} dBm, "
        f"never by {compression_db:g} dB")


def compression_figures(directory, levels_dbm=LEVELS_DBM):
    directory = Path(directory)
    levels = [measure_level(directory / FILE_NAME.format(number), nominal)
              for number, nominal in enumerate(levels_dbm, start=1)]
    return {
        "p1db_in_dbm": compression_point(levels),
        "gain_db": levels[0].gain_db,
    }


# POST SCRIPT
def main(argv=None):
    return post_main("rfmeas.compression", {"compression": compression_figures}, argv)


if __name__ == "__main__":
    sys.exit(main())
