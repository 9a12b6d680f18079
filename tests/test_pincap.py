import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LADDER = (CASES / "pincap_ladder.spice").read_text()


def kit_header(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n"
                      f".include {ROOT}/cells/inductor.sp\n")
    return header


def run_pincap(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(kit_header(tmp_path)), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "benches/pincap.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def rfin_ff(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "rfin_ff"
    return float(value)


def test_series_capacitor_is_left_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LADDER)
    assert rfin_ff(run_pincap(tmp_path, netlist)) == pytest.approx(29.0, abs=0.01)


def test_kit_mim_to_ground_counts_with_area_and_perimeter(tmp_path):
    # 10 um square: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LADDER.replace("Cplate", "xshunt RFIN VEE cap_cmim w=10u l=10u\nCplate"))
    assert rfin_ff(run_pincap(tmp_path, netlist)) == pytest.approx(180.6, abs=0.1)


def test_parameter_expression_is_evaluated(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LADDER.replace("{wire}", "{2*wire}"))
    assert rfin_ff(run_pincap(tmp_path, netlist)) == pytest.approx(35.0, abs=0.01)


@pytest.mark.parametrize("change, reason", [
    (("Cpad RFIN VEE 23f", "Rleak RFIN VEE 1Meg"), "DC path to ground"),
    (("Cpad RFIN VEE 23f", "xesd RFIN VEE VEE inductor l=1n"), "DC path to ground"),
    ((".subckt ladder", ".subckt other"), "no subcircuit 'ladder'"),
    (("Cpad RFIN VEE 23f\nCwire RFIN VEE {wire}", "Cpad RFIN VEE {missing}"), "Undefined parameter"),
])
def test_unreadable_ladder_fails(tmp_path, change, reason):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LADDER.replace(*change))
    result = run_pincap(tmp_path, netlist)
    assert result.returncode != 0
    assert "rfin_ff" not in result.stdout
    assert reason in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_pincap(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "rfin_ff" not in result.stdout
