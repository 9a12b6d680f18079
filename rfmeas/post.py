import math
import os
import sys
from pathlib import Path

from . import network as rfnet
from . import noise as rfnoise
from .spice import SpiceOutputError

SPARAM_RANGE = (100e6, 30e9)


def run_directory():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise ValueError("SIGNOFF_DIR is not set")
    directory = Path(name)
    if not directory.is_dir():
        raise ValueError(f"SIGNOFF_DIR {name} is not a directory")
    return directory


def sparam_figures(directory):
    network = rfnet.read_sparameters(
        directory / "sp_port1.txt", directory / "sp_port2.txt",
        start=SPARAM_RANGE[0], stop=SPARAM_RANGE[1])
    figures = {
        "s21_min_db": rfnet.s21_min_db(network),
        "s11_max_db": rfnet.s11_max_db(network),
        "k_min": rfnet.k_min(network),
        "delta_max": rfnet.delta_max(network),
        "s21_5g_db": rfnet.s21_db_at(network, 5e9),
        "s22_max_db": rfnet.s22_max_db(network),
    }
    return figures, network


def noise_figures(directory):
    frequency, inoise = rfnoise.read_inoise(directory / "noise.txt")
    nf_db = rfnoise.noise_figure_db(inoise)
    return {
        "nf_max_db": rfnoise.nf_max_db(frequency, nf_db),
        "nf_4g_db": rfnoise.nf_at_db(frequency, nf_db, 4e9),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("sparam", "noise"):
        print("usage: python3 -m rfmeas.post sparam|noise", file=sys.stderr)
        return 2

    try:
        directory = run_directory()
        if argv[0] == "sparam":
            figures, network = sparam_figures(directory)
        else:
            figures, network = noise_figures(directory), None

        # A perfect match or a unilateral two-port gives an infinite figure,
        # which is refused rather than printed as a number.
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}, not a finite number")

        if network is not None:
            network.write_touchstone(filename="sparam", dir=directory)
    except (SpiceOutputError, ValueError, OSError) as error:
        print(f"rfmeas.post {argv[0]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
