import sys

from . import network as rfnet
from . import noise as rfnoise
from .band import band_mask
from .entry import post_main

SPARAM_RANGE = rfnet.WIDE_STABILITY_BAND
OFF_BAND = (3.1e9, 10.6e9)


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
        "k_min_40g": rfnet.k_min(network, *rfnet.EDGE_STABILITY_BAND),
        "s21_5g_db": rfnet.s21_db_at(network, 5e9),
        "s22_max_db": rfnet.s22_max_db(network),
    }
    return figures, lambda folder: network.write_touchstone(filename="sparam", dir=folder)


def off_state_figures(directory):
    """The active figures, and the isolation of a second pair of runs with
    the amplifier powered down."""
    figures, write = sparam_figures(directory)
    network = rfnet.read_sparameters(
        directory / "sp_off_port1.txt", directory / "sp_off_port2.txt",
        start=SPARAM_RANGE[0], stop=SPARAM_RANGE[1])
    band = band_mask(network.f, *OFF_BAND)
    figures.update({
        "off_s21_max_db": float(rfnet.s_db(network, 2, 1)[band].max()),
        "off_s12_max_db": float(rfnet.s_db(network, 1, 2)[band].max()),
        "off_s11_min_db": float(rfnet.s_db(network, 1, 1)[band].min()),
    })
    return figures, write


def noise_figures(directory):
    frequency, inoise = rfnoise.read_inoise(directory / "noise.txt")
    nf_db = rfnoise.noise_figure_db(inoise)
    return {
        "nf_max_db": rfnoise.nf_max_db(frequency, nf_db),
        "nf_4g_db": rfnoise.nf_at_db(frequency, nf_db, 4e9),
    }


def main(argv=None):
    benches = {"sparam": sparam_figures, "sparam_off": off_state_figures, "noise": noise_figures}
    return post_main("rfmeas.post", benches, argv)


if __name__ == "__main__":
    sys.exit(main())
