import sys
from pathlib import Path

import numpy as np
import pytest

from lnamodel import blocks, figures
from rfmeas.listing import Device

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# LADDER FROM THE EXPANDED LISTING

def ladder_devices():
    return [
        Device("c.xa.xladder.cpad", "c", ("rfin", "0"), 23e-15),
        Device("c.xa.xladder.cwire", "c", ("rfin", "0"), 6e-15),
        Device("r.xa.xladder.xcc.r1", "r", ("rfin", "xa.xladder.xcc.1"), 0.055),
        Device("c.xa.xladder.xcc.c1", "c", ("xa.xladder.xcc.1", "xa.xladder.lad"), 3e-12),
        Device("c.xa.xladder.cplate", "c", ("xa.xladder.lad", "0"), 20e-15),
        Device("l.xa.xladder.xl1.l1", "l", ("xa.xladder.lad", "xa.xladder.xl1.mid"), 2.6e-9),
        Device("r.xa.xladder.xl1.r1", "r", ("xa.xladder.xl1.mid", "xa.vrf"), 8.17),
        Device("c.xa.xladder.xl1.c1", "c", ("xa.xladder.lad", "0"), 13e-15),
        Device("c.xa.xladder.xl1.c2", "c", ("xa.vrf", "0"), 13e-15),
        Device("l.xa.xladder.xlg.l1", "l", ("xa.xladder.lad", "xa.xladder.xlg.mid"), 0.35e-9),
        Device("r.xa.xladder.xlg.r1", "r", ("xa.xladder.xlg.mid", "xa.base"), 1.1),
        Device("c.xa.xladder.xlg.c1", "c", ("xa.xladder.lad", "0"), 1.75e-15),
        Device("c.xa.xladder.xlg.c2", "c", ("xa.base", "0"), 1.75e-15),
        Device("c.xa.xcore.c1", "c", ("xa.base", "0"), 40e-15),
    ]


def test_ladder_sections_are_read_by_their_nodes():
    ladder = bench.read_ladder(ladder_devices())
    assert ladder.c_in == pytest.approx(29e-15)
    assert ladder.c_cc == pytest.approx(3e-12)
    assert ladder.r_cc == pytest.approx(0.055)
    assert ladder.c_lad == pytest.approx(34.75e-15)
    assert (ladder.l1, ladder.r1, ladder.c_vrf) == pytest.approx((2.6e-9, 8.17, 13e-15))
    assert (ladder.lg, ladder.rg, ladder.c_base) == pytest.approx((0.35e-9, 1.1, 1.75e-15))


def test_swapped_inductors_are_read_as_drawn():
    devices = [Device(d.name, d.kind, tuple("xa.base" if n == "xa.vrf" else "xa.vrf" if n == "xa.base" else n
                                            for n in d.nodes), d.value) for d in ladder_devices()]
    ladder = bench.read_ladder(devices)
    assert (ladder.l1, ladder.lg) == pytest.approx((0.35e-9, 2.6e-9))


@pytest.mark.parametrize("extra", [
    Device("r.xa.xladder.rleak", "r", ("xa.xladder.lad", "0"), 1e6),
    Device("c.xa.xladder.cbridge", "c", ("rfin", "xa.base"), 1e-15),
])
def test_ladder_element_outside_the_model_fails(extra):
    with pytest.raises(bench.BenchError):
        bench.read_ladder(ladder_devices() + [extra])


def test_ladder_without_l1_fails():
    devices = [device for device in ladder_devices() if ".xl1." not in device.name]
    with pytest.raises(bench.BenchError):
        bench.read_ladder(devices)


# CORE NETLIST AND SWEEPS

def test_core_instances_are_read_from_the_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder RFIN VRF BASE VEE\nxr a b VEE rppd w=1u l=1u\n.ends\n"
                       ".subckt core VCC VEE BASE EMIT\nX35 x BASE EMIT VEE npn13g2 nx=5\n"
                       "X13 VCC PEAK VEE rppd l=0.66u\n+ w=12u b=0\nC1 x VEE 1f\n.ends core\n")
    devices = bench.core_instances(netlist)
    assert devices == [("x35", ["x", "base", "emit", "vee"], "npn13g2", {"nx": "5"}),
                       ("x13", ["vcc", "peak", "vee"], "rppd", {"l": "0.66u", "w": "12u", "b": "0"})]


def test_netlist_without_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder RFIN VRF BASE VEE\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.core_instances(netlist)


def test_garbled_sweep_fails(tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text(" v-sweep a b\n0.1 1 2\n0.2 1\n")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep, ("a", "b"))


# BUDGETS OF A WHOLE AMPLIFIER

def amplifier():
    unit = dict(ic=0.67e-3, ib=0.84e-6, gm=0.024, gpi=3.0e-5, go=0.0, cbe=18.2e-15, cbex=0.0,
                cbc=1.83e-15, cbcx=4.26e-15, ccs=4.16e-15, cbeo=0.99e-15, cbco=2.95e-15,
                rbx=5.64, rbi=14.6, re=5.69, rcx=10.4, kelvin=302.0,
                gm2=0.41, gm3=4.28, gpi2=5.5e-4, gpi3=6.6e-3, cbe2=9.0e-14, cbe3=8.9e-13,
                cbc2=1.4e-16, cbc3=6.6e-17, gt=2.3e-5, gmt=7.0e-4, rth=2667.0, cth=1.98e-12, vce=1.03)
    cascode = dict(ic=6.69e-3, ib=9.9e-6, gm=0.2, gpi=3.5e-4, go=0.0, cbe=68.7e-15, cbex=0.0,
                   cbc=3.6e-15, cbcx=8.4e-15, ccs=7.1e-15, cbeo=1.95e-15, cbco=5.9e-15,
                   rbx=3.0, rbi=6.3, re=2.8, rcx=5.25, kelvin=312.0)
    return blocks.Amplifier(
        ladder=blocks.Ladder(c_in=29e-15, c_cc=3e-12, r_cc=0.055, c_lad=34.7e-15, l1=2.6e-9,
                             r1=8.17, c_vrf=13e-15, lg=0.35e-9, rg=1.1, c_base=1.75e-15),
        bias=blocks.Bias(c_vrf=15.2e-12, r_iso=198.5, g_helper=1.9e-3),
        supply=blocks.Supply(c_vcc=10e-12, r_damp=25.0, c_damp=5e-12, l_bond=1e-9, r_bond=0.2),
        c_vcas=10e-12, q1=blocks.Transistor(**unit).parallel(10), q2=blocks.Transistor(**cascode),
        strap=blocks.Inductor(5e-12, 0.0157), le=blocks.Inductor(0.145e-9, 0.456, 0.73e-15, 0.73e-15),
        load=blocks.Load(rl=20.1, peaking=blocks.Inductor(2e-9, 6.28, 10e-15, 10e-15), r_damp=99.6,
                         c_damp=54.6e-15),
        c_ex=446e-15, caps=[("0", "base", 43e-15), ("0", "x", 32e-15), ("0", "emit", 31e-15)])


def test_noise_budget_adds_up_to_the_noise_factor():
    factor, parts = figures.noise(amplifier(), bench.BUDGET_HZ)
    assert sum(parts.values()) == pytest.approx(factor - 1, rel=1e-12)
    assert {"L1 loss", "Lg loss", "Le loss", "base resistance", "collector shot noise", "load"} <= set(parts)


def test_gain_budget_adds_up_to_s21():
    total, parts = figures.gain_budget(amplifier(), bench.BUDGET_HZ)
    assert sum(parts.values()) == pytest.approx(total, abs=1e-9)
    assert np.all(parts["ladder loss"] < 0)


def test_lost_degeneration_lowers_the_intercept():
    # Le written in pH instead of nH leaves the stage undegenerated
    undegenerated = amplifier()
    undegenerated.le = blocks.Inductor(0.145e-12, 0.456e-3)
    assert figures.iip3_dbm(undegenerated, 3.4e9) < figures.iip3_dbm(amplifier(), 3.4e9) - 6


# THE TWO BENCHES

def transistor_ac(workdir, s21_db):
    # one row a frequency: v(p1) and v(p2) in real and imaginary, S21 = 2 v(p2)
    half = 10 ** (s21_db / 20) / 2
    rows = [f"{f:.6e} 0.5 0 {half:.9e} 0" for f in (4e9, 5e9, 6e9)]
    (workdir / "transistor_s21.txt").write_text("frequency v(p1) v(p1) v(p2) v(p2)\n" + "\n".join(rows) + "\n")


def test_model_figures_run_no_two_tone(tmp_path, monkeypatch):
    def no_transient(*_):
        raise AssertionError("the model bench ran the transistor two-tone")

    monkeypatch.setattr(bench, "build", lambda workdir, env: (amplifier(), 6.7e-3))
    monkeypatch.setattr(bench, "transistor_iip3", no_transient)
    model_s21 = float(figures.db(figures.sparameters(amplifier(), 5e9)[0, 1, 0]))
    transistor_ac(tmp_path, model_s21 - 0.25)

    values = bench.model_figures(tmp_path, {})
    assert values["s21_error_db"] == pytest.approx(0.25, abs=1e-6)
    assert values["iip3_dbm"] == pytest.approx(figures.iip3_dbm(amplifier(), 3.4e9, 0.1e9))
    assert values["q1_current_ma"] == pytest.approx(6.7)
    assert "iip3_error_db" not in values
    assert (tmp_path / "model_curves.csv").is_file() and (tmp_path / "model_budget.json").is_file()


def test_agreement_is_model_less_transistors(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "build", lambda workdir, env: (amplifier(), 6.7e-3))
    monkeypatch.setattr(bench, "transistor_iip3", lambda workdir, env: 1.0)
    values = bench.agreement_figures(tmp_path, {})
    assert values["iip3_error_db"] == pytest.approx(values["iip3_model_dbm"] - 1.0)
    assert values["iip3_transistor_dbm"] == 1.0


@pytest.mark.parametrize("argv", [[], ["model"], ["figures", "twotone"]])
def test_unknown_part_fails(argv):
    with pytest.raises(bench.BenchError, match="usage"):
        bench.main(argv)
