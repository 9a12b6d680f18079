import os
from pathlib import Path

import pytest

from rfmeas.listing import Device, ListingError, expand, read_listing

CASES = Path(__file__).resolve().parent / "cases"
PI = CASES / "listing_pi.spice"


def test_values_and_nodes_of_a_known_netlist(tmp_path):
    listing = expand(PI, ["x1 in out 0 pi lser=3n"], workdir=tmp_path)
    devices = {device.name: device for device in listing}
    assert set(devices) == {"c.x1.cin", "l.x1.lser", "r.x1.rser", "c.x1.cout", "c.x1.cmim"}
    assert devices["c.x1.cin"] == Device("c.x1.cin", "c", ("in", "0"), pytest.approx(150e-15))
    assert devices["l.x1.lser"] == Device("l.x1.lser", "l", ("in", "x1.mid"), pytest.approx(3e-9))
    assert devices["r.x1.rser"] == Device("r.x1.rser", "r", ("x1.mid", "out"), pytest.approx(12.0))
    assert devices["c.x1.cout"].value == pytest.approx(300e-15)

    # 2 fF/um2 x 200 um2 + 2 x 50 aF/um x 30 um
    assert devices["c.x1.cmim"].value == pytest.approx(403e-15)


def test_kit_mim_counts_area_and_perimeter(tmp_path):
    # 1.5 fF/um2 x 44.67^2 um2 + 0.04 fF/um x 178.68 um = 3000.3 fF
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerCAP.lib cap_typ\n")
    netlist = tmp_path / "mim.spice"
    netlist.write_text(".subckt mim A B\nxc A B cap_cmim w=44.67u l=44.67u\n.ends mim\n")
    devices = {device.name: device for device in expand(netlist, ["x1 a b mim"], header, tmp_path)}
    assert devices["c.x1.xc.c1"].value == pytest.approx(3000.3e-15, abs=0.1e-15)
    assert devices["r.x1.xc.r1"].nodes == ("a", "x1.xc.1")


@pytest.mark.parametrize("change", [("Cin IN VEE 150f", "Cin IN"), ("{lser}", "{lser")])
def test_garbled_netlist_fails(tmp_path, change):
    netlist = tmp_path / "pi.spice"
    netlist.write_text(PI.read_text().replace(*change))
    with pytest.raises(ListingError):
        expand(netlist, ["x1 in out 0 pi"], workdir=tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ListingError, match="does not exist"):
        expand(tmp_path / "absent.spice", ["x1 in out 0 pi"], workdir=tmp_path)


@pytest.mark.parametrize("line", [
    "     4 : c.x1.cin in 0 big",
    "c.x1.cin in 0 150f",
    "     4 : r.x1.r1 a",
])
def test_unreadable_listing_line_fails(line):
    with pytest.raises(ListingError):
        read_listing(f"     1 : expanded listing\n{line}\n")
