import numpy as np
from scipy.constants import Boltzmann

from .band import band_mask, value_at
from .spice import read_wrdata

T0 = 290.0  # K, standard noise temperature, never the circuit temperature
SOURCE_RESISTANCE = 50.0

BAND = (3.1e9, 8e9)


def read_inoise(path, *, start=BAND[0], stop=BAND[1], points=None):
    sweep = read_wrdata(path, ["inoise_spectrum"], complex_values=False,
                        start=start, stop=stop, points=points)
    return sweep.frequency, sweep.values["inoise_spectrum"]


def noise_figure_db(inoise, source_resistance=SOURCE_RESISTANCE):
    """Noise figure from the input-referred noise density of a .noise run
    whose source resistor is noiseless (V/sqrt(Hz) at the source EMF)."""
    inoise = np.asarray(inoise, dtype=float)
    factor = 1 + inoise ** 2 / (4 * Boltzmann * T0 * source_resistance)
    return 10 * np.log10(factor)


def nf_max_db(frequency, nf_db, start=BAND[0], stop=BAND[1]):
    return float(np.max(np.asarray(nf_db)[band_mask(frequency, start, stop)]))


def nf_at_db(frequency, nf_db, target=4e9):
    # grid value when 4 GHz is a grid point, linear interpolation otherwise
    return value_at(frequency, nf_db, target)
