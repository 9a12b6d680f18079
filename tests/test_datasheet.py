import copy
import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def load(name):
    return json.loads((CASES / name).read_text())


# BUDGETS
def test_budget_adds_up():
    budget = datasheet.check_budget(load("datasheet_budget_valid.json"), "case")
    assert budget["noise"]["total"] == [2.0, 1.5, 3.0]
    assert budget["gain"]["parts"]["stage"] == [15.0, 16.8, 13.8]


def test_budget_within_tolerance():
    budget = load("datasheet_budget_valid.json")
    budget["gain"]["parts"]["load"][0] += 0.005
    budget["noise"]["parts"]["ladder loss"][2] -= 0.005
    datasheet.check_budget(budget, "case")


@pytest.mark.parametrize("name, message", [
    ("datasheet_budget_noise_sum.json", r"noise parts at 5 GHz add up to 1\.0000, not F - 1 = 0\.5000"),
    ("datasheet_budget_gain_sum.json", r"gain parts at 8 GHz add up to 12\.4800"),
    ("datasheet_budget_short.json", r"gain part 'stage': expected a list of 3 numbers"),
])
def test_budget_that_does_not_add_up_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_budget(load(name), "case")


@pytest.mark.parametrize("change", [
    lambda budget: budget.pop("gain"),
    lambda budget: budget["noise"].pop("total_factor"),
    lambda budget: budget["noise"]["parts"]["ladder loss"].__setitem__(0, "0.25"),
    lambda budget: budget["gain"].__setitem__("parts", {}),
])
def test_budget_with_missing_part_fails(change):
    budget = load("datasheet_budget_valid.json")
    change(budget)
    with pytest.raises(DatasheetError):
        datasheet.check_budget(budget, "case")


def test_noise_budget_shares_and_figure():
    budget = datasheet.check_budget(load("datasheet_budget_valid.json"), "case")
    text = "\n".join(datasheet.budget_tables("tt", budget))
    # base resistance is half of F - 1 at every frequency
    assert "   * - base resistance\n     - 50.0 %\n     - 50.0 %\n     - 50.0 %" in text
    # F = 2, 1.5 and 3
    assert "     - 3.01 dB\n     - 1.76 dB\n     - 4.77 dB" in text
    assert "   * - total\n     - 14.00 dB\n     - 16.00 dB\n     - 12.50 dB" in text


# PRINTED FIGURES
def test_figures_from_the_summary_line():
    figures = datasheet.read_figures(CASES / "datasheet_sim.log", "bias", "tt")
    assert datasheet.figure_value(figures, "power_mw", "case") == 18.857
    assert datasheet.figure_value(figures, "isupply", "case") == -0.007543
    assert figures["vcas_v"] == (1.9046, 1.9052)


def test_range_and_missing_figure_fail():
    figures = datasheet.read_figures(CASES / "datasheet_sim.log", "bias", "tt")
    with pytest.raises(DatasheetError, match="range"):
        datasheet.figure_value(figures, "vcas_v", "case")
    with pytest.raises(DatasheetError, match="no figure p1db_in_dbm"):
        datasheet.figure_value(figures, "p1db_in_dbm", "case")


@pytest.mark.parametrize("name, bench, corner, message", [
    ("datasheet_sim_garbled.log", "bias", "tt", "'18.8.57' is not a number"),
    ("datasheet_sim_error.log", "model", "slow_hot", "is not name=value"),
    ("datasheet_sim.log", "bias", "fast_hot", "0 lines start with 'bias fast_hot:'"),
    ("datasheet_missing.log", "bias", "tt", "cannot read the run log"),
])
def test_bad_run_log_fails(name, bench, corner, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_figures(CASES / name, bench, corner)


def test_command_line_must_match_the_netlist(tmp_path):
    log = tmp_path / "tt.log"
    Path(f"{log}.cmd").write_text(
        "signoff sim signoff/inirung.toml bias --corner tt  --samples 0 -j 1 --out x\n")
    assert datasheet.read_command(log, "bias", "tt", schematic=False) == "signoff/inirung.toml"
    with pytest.raises(DatasheetError, match="with --schematic"):
        datasheet.read_command(log, "bias", "tt", schematic=True)
    with pytest.raises(DatasheetError, match="--corner slow_hot"):
        datasheet.read_command(log, "bias", "slow_hot", schematic=False)


# CURVES
def test_curves_round_trip(tmp_path):
    curves = datasheet.read_curves(CASES / "datasheet_curves_valid.csv", datasheet.NF_HEADER)
    assert list(curves["nf_db"]) == [1.5, 1.25, 2.0]
    path = tmp_path / "nf.csv"
    datasheet.write_curves(path, datasheet.NF_HEADER, (curves["frequency_hz"], curves["nf_db"]))
    again = datasheet.read_curves(path, datasheet.NF_HEADER)
    assert list(again["frequency_hz"]) == [3.1e9, 4e9, 8e9]


def test_garbled_curves_fail(tmp_path):
    with pytest.raises(DatasheetError, match="line 3: 'nan' is not a number"):
        datasheet.read_curves(CASES / "datasheet_curves_garbled.csv", datasheet.NF_HEADER)
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_curves(CASES / "datasheet_curves_valid.csv", datasheet.MODEL_HEADER)
    reversed_rows = tmp_path / "reversed.csv"
    reversed_rows.write_text("frequency_hz,nf_db\n4e9,1\n3e9,1\n")
    with pytest.raises(DatasheetError, match="does not increase"):
        datasheet.read_curves(reversed_rows, datasheet.NF_HEADER)


# TWO-TONE DECKS
def test_lower_tone_on_whole_megahertz():
    assert datasheet.lower_tone_hz("3.1") == 3.1e9
    assert datasheet.lower_tone_hz("7.9") == 7.9e9


def test_deck_copy_changes_the_tone_and_the_step_only_where_needed():
    deck = (CASES / "datasheet_twotone.sp").read_text()
    low = datasheet.limit_step(datasheet.set_lower_tone(deck, 3.1e9), 3.1e9)
    assert ".param lower_hz = 3100meg" in low
    assert low.count("tran 3p 200n 130n") == 2

    # IM3 at 8.1 GHz needs 50 points in 2.47 ps
    high = datasheet.limit_step(datasheet.set_lower_tone(deck, 7.9e9), 7.9e9)
    assert ".param lower_hz = 7900meg" in high
    assert high.count("tran 2.4p 200n 130n") == 2
    assert "3p" not in high
    assert datasheet.limit_step(deck, 7e9).count("tran 2.7p 200n 130n") == 2


def test_deck_without_one_tone_parameter_fails():
    deck = (CASES / "datasheet_twotone.sp").read_text()
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.set_lower_tone(deck.replace(".param lower_hz = 3.4g\n", ""), 4e9)
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.set_lower_tone(deck + ".param lower_hz = 5g\n", 4e9)
    with pytest.raises(DatasheetError, match="not in ps"):
        datasheet.limit_step(deck.replace("tran 3p", "tran 3e-12"), 7.9e9)


def test_ngspice_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: inirung\nNo. of Data Rows : 200000\n")
    datasheet.check_spice_log(log)
    log.write_text("Circuit: inirung\nError: no such vector v(port)\n")
    with pytest.raises(DatasheetError, match="no such vector"):
        datasheet.check_spice_log(log)


def test_figure_rows_keep_every_netlist_apart():
    row = datasheet.Row("supply current", "mA", "bias.isupply", scale=-1e3)
    values = {row: {
        "schematic": dict.fromkeys(datasheet.CORNERS, -0.007543),
        "extracted": dict.fromkeys(datasheet.CORNERS, -0.0075),
    }}
    rows = datasheet.figure_rows(values)
    assert rows[0][:3] == ["supply current (mA)", "schematic", "7.54"]
    assert rows[1][:3] == ["", "extracted", "7.50"]
    assert len(rows) == 2 and not math.isnan(float(rows[1][-1]))
