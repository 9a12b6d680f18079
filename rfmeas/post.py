import sys

from . import network as rfnet
from . import noise as rfnoise
from .entry import post_main

SPARAM_RANGE = rfnet.WIDE_STABILITY_BAND


def sparam_figures(directory):
    network = rfnet.read_sparameters(
        directory / "sp_port1.txt", directory / "sp_port2.txt",
        start=SPARAM_RANGE[0], stop=SPARAM_RANGE[1])
    figures = {
        "s21_min_db": rfnet.s21_min_db(network),
        "s11_max_db": rfnet.s11_max_db(network),
        "k_min": rfnet.k_min(network),
        "delta_max": rfnet.delta_max(network),
        "k_min_100g": rfnet.k_min(network, *rfnet.WIDE_STABILITY_BAND),
        "s21_5g_db": rfnet.s21_db_at(network, 5e9),
        "s22_max_db": rfnet.s22_max_db(network),
    }
    return figures, lambda folder: network.write_touchstone(filename="sparam", dir=folder)


def noise_figures(directory):
    frequency, inoise = rfnoise.read_inoise(directory / "noise.txt")
    nf_db = rfnoise.noise_figure_db(inoise)
    return {
        "nf_max_db": rfnoise.nf_max_db(frequency, nf_db),
        "nf_4g_db": rfnoise.nf_at_db(frequency, nf_db, 4e9),
    }


def main(argv=None):
    return post_main("rfmeas.post", {"sparam": sparam_figures, "noise": noise_figures}, argv)


if __name__ == "__main__":
    sys.exit(main())
