"""Writes the per-corner views, the datasheet's plots and doc/datasheet_figures.rst."""
import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import noise as rfnoise  # noqa: E402
from rfmeas import tones  # noqa: E402
from rfmeas import wakeup  # noqa: E402
from rfmeas.spice import NUMBER, SpiceOutputError  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
SOURCES = ("schematic", "extracted", "model")
BAND = (3.1e9, 8e9)

# RUN FOLDERS
VIEWS = ROOT / "build" / "views"
VIEWS_BENCHES = ("sparam", "noise")  # the extracted runs of these are the views'
RUNS = ROOT / "build" / "datasheet"
SWEEP = RUNS / "twotone_tt"
DOC = ROOT / "doc"
RST = DOC / "datasheet_figures.rst"

# MODES
MODES = RUNS / "modes"
MODES_RST = DOC / "datasheet_modes.rst"
WAKEUP_CORNERS = ("tt", "slow_cold", "fast_hot")  # the plot's; the table has every corner
WAKEUP_SPAN_NS = (-5, 100)
PHASE_FROM_DB = -6  # the phase of a port still near silence is noise

# MODEL FILES
MODEL_CURVES = "model_curves.csv"
MODEL_BUDGET = "model_budget.json"
MODEL_HEADER = ("frequency_hz", "s21_db", "s11_db", "s22_db", "nf_db", "iip3_dbm")
NF_HEADER = ("frequency_hz", "nf_db")
BUDGET_TOLERANCE = 0.01

# TWO-TONE SWEEP
TONE_SPACING = 100e6
BENCH_LOWER_HZ = tones.TWOTONE_HZ[0]  # the twotone bench's own point
STEP_RESOLUTION = 0.1e-12

# PLOTS
S21_MIN_DB = 11
S11_MAX_DB = -8
NF_MAX_DB = 5
PLOT_RANGE = (1e9, 12e9)
COLORS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
          "fast_hot": "tab:orange", "fast_cold": "tab:cyan"}


class DatasheetError(Exception):
    pass


# DATASHEET ROWS
# The transistor figure serves the schematic and the extracted runs. A row
# whose transistor figure is None comes from the model alone.
@dataclass(frozen=True)
class Row:
    label: str
    unit: str
    figure: str | None
    model: str | None = None
    digits: int = 2
    scale: float = 1.0


GROUPS = (
    ("Gain and match", (
        Row("S21, lowest from 3.1 to 8 GHz", "dB", "sparam.s21_min_db", model="model.s21_min_db"),
        Row("S21 at 5 GHz", "dB", "sparam.s21_5g_db", model="model.s21_5g_db"),
        Row("S21 at 5 GHz, model less transistors", "dB", None, model="model.s21_error_db"),
        Row("S11, highest from 3.1 to 8 GHz", "dB", "sparam.s11_max_db", model="model.s11_max_db"),
        Row("S22, highest from 3.1 to 8 GHz", "dB", "sparam.s22_max_db"),
    )),
    ("Noise", (
        Row("noise figure, highest from 3.1 to 8 GHz", "dB", "noise.nf_max_db", model="model.nf_max_db"),
        Row("noise figure at 4 GHz", "dB", "noise.nf_4g_db"),
    )),
    ("Linearity", (
        Row("two-tone IIP3 at 3.4 GHz", "dBm", "twotone.iip3_dbm", model="model.iip3_dbm"),
        Row("IIP3 at 3.4 GHz, model less transistors", "dB", None, model="model_twotone.iip3_error_db"),
        Row("input 1 dB compression at 3.4 GHz", "dBm", "compression.p1db_in_dbm"),
    )),
    ("Stability", (
        Row("Rollett K, lowest from 0.1 to 30 GHz", "", "sparam.k_min"),
        Row("abs(Delta), highest from 0.1 to 30 GHz", "", "sparam.delta_max", digits=3),
        Row("Rollett K, lowest from 0.1 to 100 GHz", "", "sparam.k_min_100g"),
        Row("K with 50 pH of ground inductance", "", "ground.k_min"),
        Row("abs(Delta) with 50 pH of ground inductance", "", "ground.delta_max", digits=3),
    )),
    ("Supply and bias", (
        # bias.isupply is the current into the supply source, so negative
        Row("supply current", "mA", "bias.isupply", scale=-1e3),
        Row("supply power", "mW", "bias.power_mw"),
        Row("Q1 current", "mA", "bias.icore_ma", model="model.q1_current_ma"),
    )),
)


def benches(source):
    names = set()
    for _, rows in GROUPS:
        for row in rows:
            figure = row.model if source == "model" else row.figure
            if figure:
                names.add(figure.split(".")[0])
    return sorted(names)


# RUN LOGS
def run_log(source, bench, corner):
    """stdout of the signoff sim run, which sits beside its --out folder."""
    if source == "model":
        return VIEWS / corner / f"{bench}.log"
    if source == "extracted" and bench in VIEWS_BENCHES:
        return VIEWS / corner / f"{bench}.log"
    return RUNS / source / bench / f"{corner}.log"


def run_folder(log, bench, corner):
    return log.with_suffix("") / "spec" / bench / corner


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read {what} ({error.strerror})") from None


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is out of range")
    return value


def read_figures(log, bench, corner):
    """Figures from the line 'BENCH CORNER: name=value, ...' that signoff sim
    prints. A figure printed with different values reads as a (low, high) range."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in read_text(log, "the run log").splitlines()
             if line.startswith(prefix)]
    if len(lines) != 1:
        raise DatasheetError(f"{log}: {len(lines)} lines start with {prefix.strip()!r}, expected one")

    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise DatasheetError(f"{log}: {item!r} in the {bench} {corner} line is not name=value")
        if name in figures:
            raise DatasheetError(f"{log}: {name} is printed twice")
        where = f"{log}: {name}"
        low, dots, high = value.partition("..")
        figures[name] = (parse_number(low, where), parse_number(high, where)) if dots \
            else parse_number(value, where)
    return figures


def figure_value(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: no figure {name}")
    value = figures[name]
    if isinstance(value, tuple):
        raise DatasheetError(f"{where}: {name} is a range {value[0]:g} to {value[1]:g}, not one value")
    return value


def read_command(log, bench, corner, schematic):
    """Configuration of a run, from the command line that make keeps beside its log."""
    path = Path(f"{log}.cmd")
    words = read_text(path, "the command line").split()
    if words[:2] != ["signoff", "sim"] or words[3:4] != [bench]:
        raise DatasheetError(f"{path}: not a signoff sim run of {bench}")
    for option, value in (("--corner", corner), ("--samples", "0")):
        position = words.index(option) + 1 if option in words else len(words)
        if words[position:position + 1] != [value]:
            raise DatasheetError(f"{path}: the run is not {option} {value}")
    if ("--schematic" in words) != schematic:
        raise DatasheetError(
            f"{path}: expected a run {'with' if schematic else 'without'} --schematic")
    return words[2]


# CSV FILES
def read_curves(path, header):
    """Numeric CSV with an exact header and a strictly increasing first column."""
    text = read_text(path, "the curves")
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(rows[0]) != tuple(header):
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
        data.append([parse_number(cell.strip(), f"{path} line {number}") for cell in row])
    if len(data) < 2:
        raise DatasheetError(f"{path}: {len(data)} data lines, too few")
    data = np.array(data)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: {header[0]} does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def write_curves(path, header, columns):
    lines = [",".join(header)]
    for row in zip(*columns):
        lines.append(",".join(f"{value:.10g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# VIEWS
def write_views():
    for corner in CORNERS:
        sparam = run_log("extracted", "sparam", corner)
        noise = run_log("extracted", "noise", corner)
        model = run_log("model", "model", corner)
        for log, bench in ((sparam, "sparam"), (noise, "noise"), (model, "model")):
            read_command(log, bench, corner, schematic=False)
            read_figures(log, bench, corner)

        touchstone = run_folder(sparam, "sparam", corner) / "sparam.s2p"
        if not touchstone.is_file():
            raise DatasheetError(f"{touchstone}: missing")
        shutil.copyfile(touchstone, VIEWS / f"inirung_{corner}.s2p")

        try:
            frequency, inoise = rfnoise.read_inoise(run_folder(noise, "noise", corner) / "noise.txt")
        except SpiceOutputError as error:
            raise DatasheetError(str(error)) from None
        write_curves(VIEWS / f"inirung_{corner}_nf.csv", NF_HEADER,
                     (frequency, rfnoise.noise_figure_db(inoise)))

        curves = run_folder(model, "model", corner) / MODEL_CURVES
        read_curves(curves, MODEL_HEADER)
        shutil.copyfile(curves, VIEWS / f"model_{corner}.csv")


# TWO-TONE DECKS
def sweep_folder(ghz):
    return SWEEP / f"{ghz}ghz"


def lower_tone_hz(ghz):
    # on whole MHz, because 3.1 * 1e9 is not 3.1e9 in floating point
    return round(float(ghz) * 1e3) * 1e6


def set_lower_tone(deck, lower_hz):
    pattern = re.compile(r"^\.param lower_hz\s*=.*$", re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise DatasheetError("the two-tone deck does not hold exactly one .param lower_hz line")
    return pattern.sub(f".param lower_hz = {lower_hz / 1e6:.0f}meg", deck)


def limit_step(deck, lower_hz):
    """Transient steps no coarser than rfmeas.tones accepts for the highest
    IM3 product. The bench's 3 ps serves up to a lower tone of about 6.4 GHz."""
    largest = tones.largest_step(tones.im3_frequencies((lower_hz, lower_hz + TONE_SPACING)))
    fine_step = math.floor(largest / STEP_RESOLUTION + 1e-9) * STEP_RESOLUTION
    pattern = re.compile(r"^tran (\S+) (.*)$", re.MULTILINE)
    if not pattern.search(deck):
        raise DatasheetError("the two-tone deck has no tran line")

    def replace(match):
        step = re.fullmatch(r"(\d+(?:\.\d+)?)p", match.group(1))
        if not step:
            raise DatasheetError(f"tran step {match.group(1)!r} is not in ps")
        if float(step.group(1)) * 1e-12 <= largest:
            return match.group(0)
        return f"tran {fine_step * 1e12:.1f}p {match.group(2)}"

    return pattern.sub(replace, deck)


def write_sweep_deck(ghz):
    log = run_log("extracted", "twotone", "tt")
    read_command(log, "twotone", "tt", schematic=False)
    read_figures(log, "twotone", "tt")
    source = run_folder(log, "twotone", "tt")
    lower_hz = lower_tone_hz(ghz)
    if lower_hz == BENCH_LOWER_HZ:
        raise DatasheetError(f"{ghz} GHz is the bench's own point, which is read from its run")

    folder = sweep_folder(ghz)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    deck = read_text(source / "run.sp", "the two-tone deck")
    (folder / "run.sp").write_text(limit_step(set_lower_tone(deck, lower_hz), lower_hz))
    shutil.copyfile(source / "cells.spice", folder / "cells.spice")
    shutil.copyfile(log.with_suffix("") / "spice" / ".spiceinit", folder / "spice" / ".spiceinit")


def check_spice_log(path):
    for number, line in enumerate(read_text(path, "the ngspice log").splitlines(), start=1):
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "aborted" in line:
            raise DatasheetError(f"{path} line {number}: {line.strip()}")


def measure_sweep(sweep_ghz):
    """Two-tone figures of the extracted core at tt, by lower tone in Hz."""
    log = run_log("extracted", "twotone", "tt")
    points = {BENCH_LOWER_HZ: run_folder(log, "twotone", "tt")}
    for ghz in sweep_ghz:
        lower_hz = lower_tone_hz(ghz)
        if lower_hz in points:
            raise DatasheetError(f"the sweep holds {ghz} GHz twice")
        check_spice_log(SWEEP / f"{ghz}ghz.log")
        points[lower_hz] = sweep_folder(ghz)

    results = {}
    for lower_hz, folder in sorted(points.items()):
        paths = [folder / name for name in tones.TWOTONE_FILES]
        try:
            figures = tones.twotone_figures(paths, frequencies=(lower_hz, lower_hz + TONE_SPACING))
        except (SpiceOutputError, ValueError) as error:
            raise DatasheetError(f"two tones at {lower_hz / 1e9:g} GHz: {error}") from None
        results[lower_hz] = figures
    return results


# ERROR BUDGETS
def number_list(value, count, where):
    if not isinstance(value, list) or len(value) != count:
        raise DatasheetError(f"{where}: expected a list of {count} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise DatasheetError(f"{where}: {item!r} is not a finite number")
    return [float(item) for item in value]


def check_budget(budget, where):
    """Both budgets of one corner, whose parts must add up to their totals:
    excess noise factors to F - 1, gains in dB to the total in dB."""
    checked = {}
    for kind, total_key in (("noise", "total_factor"), ("gain", "total_db")):
        part = budget.get(kind) if isinstance(budget, dict) else None
        if not isinstance(part, dict):
            raise DatasheetError(f"{where}: no {kind} budget")
        frequencies = part.get("frequencies_hz")
        if not isinstance(frequencies, list) or not frequencies:
            raise DatasheetError(f"{where}: {kind} budget has no frequencies_hz")
        count = len(frequencies)
        frequencies = number_list(frequencies, count, f"{where}: {kind} frequencies_hz")
        total = number_list(part.get(total_key), count, f"{where}: {kind} {total_key}")
        parts = part.get("parts")
        if not isinstance(parts, dict) or not parts:
            raise DatasheetError(f"{where}: {kind} budget has no parts")
        parts = {name: number_list(values, count, f"{where}: {kind} part {name!r}")
                 for name, values in parts.items()}

        if kind == "noise" and min(total) < 1:
            raise DatasheetError(f"{where}: a noise factor below 1 in {total}")
        target = [value - 1 for value in total] if kind == "noise" else total
        for index, frequency in enumerate(frequencies):
            added = sum(values[index] for values in parts.values())
            if abs(added - target[index]) > BUDGET_TOLERANCE:
                wanted = "F - 1" if kind == "noise" else "the total in dB"
                raise DatasheetError(
                    f"{where}: {kind} parts at {frequency / 1e9:g} GHz add up to {added:.4f}, "
                    f"not {wanted} = {target[index]:.4f}")
        checked[kind] = {"frequencies_hz": frequencies, "total": total, "parts": parts}
    return checked


def read_budget(corner):
    path = run_folder(run_log("model", "model", corner), "model", corner) / MODEL_BUDGET
    try:
        budget = json.loads(read_text(path, "the budget"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    return check_budget(budget, str(path))


# RST
def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def budget_tables(corner, budget):
    noise, gain = budget["noise"], budget["gain"]
    header = ["part", *(f"{f / 1e9:g} GHz" for f in noise["frequencies_hz"])]
    rows = []
    for name, values in noise["parts"].items():
        rows.append([name, *(f"{100 * value / (total - 1):.1f} %"
                             for value, total in zip(values, noise["total"]))])
    rows.append(["noise figure", *(f"{10 * math.log10(total):.2f} dB" for total in noise["total"])])
    lines = list_table(f"Noise budget at {corner}, share of F - 1", header, rows)

    header = ["part", *(f"{f / 1e9:g} GHz" for f in gain["frequencies_hz"])]
    rows = [[name, *(f"{value:.2f} dB" for value in values)] for name, values in gain["parts"].items()]
    rows.append(["total", *(f"{value:.2f} dB" for value in gain["total"])])
    return lines + list_table(f"Gain budget at {corner}", header, rows)


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=ROOT,
                                check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the revision ({error})") from None
    return f"{head}, with uncommitted changes" if status.strip() else f"{head}, a clean tree"


def format_value(value, row):
    return f"{value * row.scale:.{row.digits}f}"


def figure_rows(values):
    """Table rows of one group, a row per figure and netlist."""
    rows = []
    for row in values:
        label = f"{row.label} ({row.unit})" if row.unit else row.label
        for source in SOURCES:
            figure = row.model if source == "model" else row.figure
            if figure is None:
                continue
            cells = [format_value(values[row][source][corner], row) for corner in CORNERS]
            rows.append([label, source, *cells])
            label = ""
    return rows


def write_rst(path, tables, sweep, budgets, configurations, sweep_ghz, tree):
    lines = [
        ".. Generated by doc/datasheet.py through make datasheet, so edits here are lost.",
        f"   Revision {tree}.",
        f"   Configuration {', '.join(sorted(configurations))}, signoff sim --samples 0 at every corner.",
        "   Schematic: --schematic runs in build/datasheet/schematic/BENCH/CORNER.",
        "   Extracted: build/views/CORNER/sparam and noise, build/datasheet/extracted/BENCH/CORNER.",
        "   The extraction is the core's, capacitance only, with the ladder and inductors as schematic.",
        "   Model: the model and model_twotone benches in build/views/CORNER.",
        f"   Two-tone sweep at tt: copies of the extracted twotone deck for {' '.join(sweep_ghz)} GHz",
        "   in build/datasheet/twotone_tt, and the bench's own run at 3.4 GHz.",
        "",
    ]
    header = ["figure", "netlist", *CORNERS]
    for title, rows in tables:
        lines += list_table(title, header, rows)

    rows = [[f"{lower_hz / 1e9:g}", f"{figures['iip3_dbm']:.2f}",
             f"{figures['gain_3g4_db']:.2f}", f"{figures['im3_floor_margin_db']:.0f}"]
            for lower_hz, figures in sorted(sweep.items())]
    lines += list_table(
        "Two-tone IIP3 of the extracted core at tt, upper tone 100 MHz above the lower",
        ["lower tone (GHz)", "IIP3 (dBm)", "gain at the lower tone (dB)", "IM3 above the floor (dB)"],
        rows)

    for corner in CORNERS:
        lines += budget_tables(corner, budgets[corner])
    path.write_text("\n".join(lines).rstrip() + "\n")


# PLOTS
def save(figure, path):
    # A 64-color palette keeps the line plots near 30 kB, against 80 kB in RGBA.
    from io import BytesIO
    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)


def limit_line(axes, value, label):
    axes.hlines(value, BAND[0] / 1e9, BAND[1] / 1e9, colors="0.3", linestyles="dashed",
                linewidth=1.2, label=label)


def plot_sparameters(path):
    import matplotlib.pyplot as plt
    import skrf

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 6))
    for corner in CORNERS:
        touchstone = VIEWS / f"inirung_{corner}.s2p"
        if not touchstone.is_file():
            raise DatasheetError(f"{touchstone}: missing, make views writes it")
        network = skrf.Network(str(touchstone))
        inside = (network.f >= PLOT_RANGE[0]) & (network.f <= PLOT_RANGE[1])
        ghz = network.f[inside] / 1e9
        top.plot(ghz, network.s_db[inside, 1, 0], color=COLORS[corner], linewidth=1.2, label=corner)
        bottom.plot(ghz, network.s_db[inside, 0, 0], color=COLORS[corner], linewidth=1.2, label=corner)

    limit_line(top, S21_MIN_DB, f"limit {S21_MIN_DB} dB")
    limit_line(bottom, S11_MAX_DB, f"limit {S11_MAX_DB} dB")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(PLOT_RANGE[0] / 1e9, PLOT_RANGE[1] / 1e9)
    top.set_title("S-parameters of the extracted core, 50 ohm ports")
    for axes in (top, bottom):
        shade_band(axes)
        axes.grid(True, color="0.8", linewidth=0.5)
    top.legend(loc="lower center", ncol=6, fontsize=8)
    bottom.legend(handles=bottom.get_legend_handles_labels()[0][-1:], loc="lower right", fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_noise(path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(9, 6))
    for corner in CORNERS:
        curves = read_curves(VIEWS / f"inirung_{corner}_nf.csv", NF_HEADER)
        axes.plot(curves["frequency_hz"] / 1e9, curves["nf_db"], color=COLORS[corner],
                  linewidth=1.2, label=corner)
    limit_line(axes, NF_MAX_DB, f"limit {NF_MAX_DB} dB")
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.set_xlim(3, 8.1)
    axes.set_ylim(0, NF_MAX_DB + 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure of the extracted core, 50 ohm source at 290 K")
    axes.legend(loc="upper left", ncol=3, fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_iip3(path, sweep, bench_points):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(9, 6))
    for corner in CORNERS:
        curves = read_curves(VIEWS / f"model_{corner}.csv", MODEL_HEADER)
        inside = (curves["frequency_hz"] >= 3e9) & (curves["frequency_hz"] <= 8.1e9)
        axes.plot(curves["frequency_hz"][inside] / 1e9, curves["iip3_dbm"][inside],
                  color=COLORS[corner], linewidth=1.2, label=f"model, {corner}")
    for corner, value in bench_points.items():
        if corner != "tt":
            axes.plot(BENCH_LOWER_HZ / 1e9, value, "s", color=COLORS[corner], markersize=6,
                      label=f"extracted, {corner}")
    frequencies = sorted(sweep)
    axes.plot([f / 1e9 for f in frequencies], [sweep[f]["iip3_dbm"] for f in frequencies],
              "o", color=COLORS["tt"], markersize=6, label="extracted, tt")
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.set_xlim(3, 8.1)
    axes.set_xlabel("lower tone (GHz), upper tone 100 MHz above")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title("Two-tone IIP3, model lines and transient points on the extracted core")
    axes.legend(loc="best", ncol=2, fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def wakeup_deviation(corner):
    """Gain and phase of the wake-up run against the run started active, at the
    same time after the tone start, on the time axis from EN's edge."""
    log = MODES / "wakeup" / f"{corner}.log"
    folder = run_folder(log, "wakeup", corner)
    try:
        woken = wakeup.read_run(folder / wakeup.WAKE_FILE)
        measured = wakeup.response(woken)
        reference = wakeup.response(wakeup.read_run(folder / wakeup.ACTIVE_FILE))
        edge = wakeup.enable_time(woken)
    except (ValueError, OSError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    count = min(len(measured.lag), len(reference.lag))
    gain_db, phase_deg = wakeup.deviation(measured.gain[:count], reference.gain[:count])
    return (measured.start + measured.lag[:count] - edge) * 1e9, gain_db, phase_deg


def plot_wakeup(path):
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 6))
    for corner in WAKEUP_CORNERS:
        time_ns, gain_db, phase_deg = wakeup_deviation(corner)
        top.plot(time_ns, gain_db, color=COLORS[corner], linewidth=1.2, label=corner)
        phase_deg = np.where(gain_db > PHASE_FROM_DB, phase_deg, np.nan)
        bottom.plot(time_ns, phase_deg, color=COLORS[corner], linewidth=1.2, label=corner)
    for axes, limit in ((top, wakeup.GAIN_DB), (bottom, wakeup.PHASE_DEG)):
        axes.axhspan(-limit, limit, color="0.92", zorder=0)
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(True, color="0.8", linewidth=0.5)
    top.set_ylim(-3, 1)
    bottom.set_ylim(-20, 20)
    top.set_ylabel("gain against active (dB)")
    bottom.set_ylabel(f"phase against active (deg),\nwhere the gain is within {-PHASE_FROM_DB} dB")
    bottom.set_xlabel("time after EN (ns), 1 ns windows dated by their end")
    bottom.set_xlim(*WAKEUP_SPAN_NS)
    top.set_title("Wake-up at 5 GHz, -30 dBm, extracted core, against the run started active")
    top.legend(loc="lower right", ncol=3, fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def write_modes():
    """The modes table from the bias, powerdown, modes, startup, wakeup, enable
    and sparam runs at every corner, and the wake-up plot. The modes and
    startup benches are read at their rows' 2.625 V."""
    import matplotlib
    matplotlib.use("Agg")

    rows = (
        ("active", "supply current (mA)", "bias", "supply_ma", 2),
        ("power-down", "supply current (uA)", "powerdown", "current_ua", 3),
        ("power-down", "supply current, reference on (uA)", "powerdown", "current_reference_on_ua", 3),
        ("power-down", "highest VCE of any HBT (V)", "powerdown", "vce_max_v", 3),
        ("power-down", "S21, highest from 3.1 to 10.6 GHz (dB)", "sparam", "off_s21_max_db", 1),
        ("power-down", "S12, highest from 3.1 to 10.6 GHz (dB)", "sparam", "off_s12_max_db", 1),
        ("power-down", "S11, lowest from 3.1 to 10.6 GHz (dB)", "sparam", "off_s11_min_db", 2),
        ("mode changes", "highest VCE of any HBT at any instant, 2.625 V (V)", "modes", "vce_peak_v", 3),
        ("supply ramp, EN high", "highest VCE of any HBT at any instant, 2.625 V (V)", "startup",
         "vce_peak_v", 3),
        ("EN high, no reference", "supply current, 2.625 V (uA)", "startup", "noref_current_ua", 1),
        ("wake-up", "to 0.2 dB and 2 deg at 5 GHz (ns)", "wakeup", "time_ns", 1),
        ("wake-up", "EN 1 us before the reference, from the reference (ns)", "wakeup",
         "late_reference_ns", 1),
        ("wake-up", "after 1 us of power-down (ns)", "wakeup", "short_powerdown_ns", 1),
        ("wake-up", "EN 200 ns into the supply ramp (ns)", "wakeup", "supply_time_ns", 1),
        ("EN input", "10 % of the active current at (V)", "enable", "en_on10_v", 2),
        ("EN input", "half the active current at (V)", "enable", "en_threshold_v", 2),
        ("EN input", "90 % of the active current at (V)", "enable", "en_on90_v", 2),
        ("EN input", "pull-down current with EN at 2.5 V (uA)", "enable", "en_current_ua", 2),
    )
    configurations, figures = set(), {}
    for bench in dict.fromkeys(row[2] for row in rows):
        for corner in CORNERS:
            log = MODES / bench / f"{corner}.log"
            configurations.add(read_command(log, bench, corner, schematic=False))
            label = f"{corner} vdd=2.625" if bench in ("modes", "startup") else corner
            figures[bench, corner] = read_figures(log, bench, label)

    cells = []
    for mode, label, bench, name, digits in rows:
        values = [figure_value(figures[bench, corner], name, str(MODES / bench / f"{corner}.log"))
                  for corner in CORNERS]
        cells.append([mode, label, *(f"{value:.{digits}f}" for value in values)])

    lines = [
        ".. Generated by doc/datasheet.py through make datasheet, so edits here are lost.",
        f"   Revision {revision()}.",
        f"   Configuration {', '.join(sorted(configurations))}, signoff sim --samples 0 at every",
        "   corner on the extracted core, in build/datasheet/modes/BENCH/CORNER, each at the",
        "   corner's own supply.",
        "",
    ]
    lines += list_table("Modes", ["mode", "figure", *CORNERS], cells)
    MODES_RST.write_text("\n".join(lines).rstrip() + "\n")
    plot_wakeup(DOC / "datasheet_wakeup.png")


# DATASHEET
def collect():
    figures, configurations = {}, set()
    for source in SOURCES:
        for bench in benches(source):
            for corner in CORNERS:
                log = run_log(source, bench, corner)
                configurations.add(read_command(log, bench, corner, schematic=source == "schematic"))
                figures[source, bench, corner] = read_figures(log, bench, corner)

    values = {}
    for _, rows in GROUPS:
        for row in rows:
            values[row] = {}
            for source in SOURCES:
                name = row.model if source == "model" else row.figure
                if name is None:
                    continue
                bench, figure = name.split(".")
                values[row][source] = {
                    corner: figure_value(figures[source, bench, corner], figure,
                                         str(run_log(source, bench, corner)))
                    for corner in CORNERS}
    tables = [(title, figure_rows({row: values[row] for row in rows})) for title, rows in GROUPS]

    bench_points = {corner: figure_value(figures["extracted", "twotone", corner], "iip3_dbm",
                                         str(run_log("extracted", "twotone", corner)))
                    for corner in CORNERS}
    return tables, configurations, bench_points


def write_datasheet(sweep_ghz):
    import matplotlib
    matplotlib.use("Agg")

    tree = revision()
    tables, configurations, bench_points = collect()
    budgets = {corner: read_budget(corner) for corner in CORNERS}
    sweep = measure_sweep(sweep_ghz)

    plot_sparameters(DOC / "datasheet_sparam.png")
    plot_noise(DOC / "datasheet_nf.png")
    plot_iip3(DOC / "datasheet_iip3.png", sweep, bench_points)
    write_rst(RST, tables, sweep, budgets, configurations, sweep_ghz, tree)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("views", help="the .s2p, NF and model curves of every corner")
    commands.add_parser("modes", help="the modes table and the wake-up plot")
    deck = commands.add_parser("deck", help="a copy of the tt two-tone deck at another lower tone")
    deck.add_argument("ghz")
    sheet = commands.add_parser("figures", help="the plots and doc/datasheet_figures.rst")
    sheet.add_argument("--sweep", nargs="+", required=True, metavar="GHZ",
                       help="lower tones of the two-tone copies")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "views":
            write_views()
        elif arguments.command == "modes":
            write_modes()
        elif arguments.command == "deck":
            write_sweep_deck(arguments.ghz)
        else:
            write_datasheet(arguments.sweep)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
