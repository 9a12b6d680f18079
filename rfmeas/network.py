import numpy as np
import skrf

from .band import band_mask, value_at
from .spice import SpiceOutputError, read_wrdata

Z0 = 50.0
PORT_VECTORS = ("v(p1)", "v(p2)")

BAND = (3.1e9, 8e9)
STABILITY_BAND = (0.1e9, 30e9)
EDGE_STABILITY_BAND = (0.1e9, 40e9)
WIDE_STABILITY_BAND = (0.1e9, 100e9)


# S-PARAMETERS
def s_from_port_voltages(drive1, drive2, emf=1.0):
    """S matrices from the port voltages of the two runs.

    drive1 and drive2 are (points, 2) complex arrays holding v(p1) and v(p2)
    with port 1, then port 2, driven by an EMF of emf behind Z0.
    """
    drives = (np.asarray(drive1, dtype=complex), np.asarray(drive2, dtype=complex))
    s = np.empty((drives[0].shape[0], 2, 2), dtype=complex)
    for driven, voltages in enumerate(drives):
        for port in range(2):
            incident = emf if port == driven else 0.0
            s[:, port, driven] = (2 * voltages[:, port] - incident) / emf
    return s


def read_sparameters(port1_path, port2_path, *, start, stop, points=None, emf=1.0):
    sweeps = [
        read_wrdata(path, PORT_VECTORS, complex_values=True,
                    start=start, stop=stop, points=points)
        for path in (port1_path, port2_path)
    ]
    if sweeps[0].frequency.shape != sweeps[1].frequency.shape or not np.allclose(
            sweeps[0].frequency, sweeps[1].frequency, rtol=1e-9, atol=0):
        raise SpiceOutputError(port2_path, f"frequency grid differs from {port1_path}")

    drives = [np.column_stack([sweep.values[name] for name in PORT_VECTORS])
              for sweep in sweeps]
    s = s_from_port_voltages(*drives, emf=emf)
    frequency = skrf.Frequency.from_f(sweeps[0].frequency, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name="sparam")


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


# STABILITY
def delta_magnitude(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = delta_magnitude(network)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def k_min(network, start=STABILITY_BAND[0], stop=STABILITY_BAND[1]):
    mask = band_mask(network.f, start, stop)
    return float(np.min(rollett_k(network)[mask]))


def delta_max(network, start=STABILITY_BAND[0], stop=STABILITY_BAND[1]):
    mask = band_mask(network.f, start, stop)
    return float(np.max(delta_magnitude(network)[mask]))


# BAND FIGURES
def s_db(network, output_port, input_port):
    return magnitude_db(network.s[:, output_port - 1, input_port - 1])


def s21_min_db(network, start=BAND[0], stop=BAND[1]):
    return float(np.min(s_db(network, 2, 1)[band_mask(network.f, start, stop)]))


def s11_max_db(network, start=BAND[0], stop=BAND[1]):
    return float(np.max(s_db(network, 1, 1)[band_mask(network.f, start, stop)]))


def s22_max_db(network, start=BAND[0], stop=BAND[1]):
    return float(np.max(s_db(network, 2, 2)[band_mask(network.f, start, stop)]))


def s21_db_at(network, frequency):
    return value_at(network.f, s_db(network, 2, 1), frequency)
