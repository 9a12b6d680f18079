from .network import (
    delta_magnitude,
    delta_max,
    k_min,
    read_sparameters,
    rollett_k,
    s11_max_db,
    s21_db_at,
    s21_min_db,
    s22_max_db,
    s_db,
    s_from_port_voltages,
)
from .noise import nf_at_db, nf_max_db, noise_figure_db, read_inoise
from .spice import SpiceOutputError, Sweep, read_wrdata
