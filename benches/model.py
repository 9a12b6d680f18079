import csv
import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

# The bench runs as a script, which leaves the project root off the import path
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lnamodel import blocks, figures  # noqa: E402
from lnamodel.blocks import Amplifier, Bias, Inductor, Ladder, Load, Supply, Transistor  # noqa: E402
from rfmeas import tones  # noqa: E402
from rfmeas.listing import ListingError, expand, joined  # noqa: E402
from rfmeas.spice import SpiceOutputError  # noqa: E402

AMPLIFIER = "xdut.xamplifier"
TONES_HZ = (3.4e9, 3.5e9)
S21_CHECK_HZ = 5e9
CURVE_HZ = np.arange(1e9, 12e9 + 1, 50e6)
BUDGET_HZ = (3.1e9, 5e9, 8e9)
SWEEP_VOLTS = 0.02  # each side of the operating point, for the Taylor terms
SWEEP_STEP = 0.001
KELVIN = 273.15
NOMINAL_KELVIN = KELVIN + 27  # the temperature at which the kit and ngspice give resistances
# Mixer load and supply bond wire, as in the bench fixture
MIXER_FARADS = 100e-15
BLOCK_FARADS = 20e-12
BOND_HENRIES = 1e-9
BOND_OHMS = 0.2

OP_NODES = {
    "vcc": "vcc", "base": f"{AMPLIFIER}.base", "emit": f"{AMPLIFIER}.emit",
    "x": f"{AMPLIFIER}.xcore.x", "out": "rfout", "vcas": f"{AMPLIFIER}.xcore.vcas",
    "vrf": f"{AMPLIFIER}.vrf", "vbias": f"{AMPLIFIER}.vbias", "refb": f"{AMPLIFIER}.xcore.refb",
    "peak": f"{AMPLIFIER}.peak",
}
DEVICE_VALUES = ("ic", "ib", "gm", "gpi", "go", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "vbe", "vbc")
MOS = re.compile(r"^\s*x\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|unable to find|undefined",
                   re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# SIMULATION

def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise BenchError(f"{', '.join(unset)} not set")
    return {name: os.environ[name] for name in names}


def run(workdir, name, body, env):
    """Runs one deck with the corner's header and cells, and returns its log."""
    deck = workdir / f"{name}.cir"
    deck.write_text("\n".join([
        f"inirung model bench: {name}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "cells/lna.sp"}"',
        f'.include "{ROOT / "benches/fixture.sp"}"',
        body, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    problems = ERROR.findall(log)
    if result.returncode or problems:
        raise BenchError(f"ngspice failed on {deck}: {problems[:3]}")
    return log


def echoed(log, prefix):
    values = {}
    for line in log.splitlines():
        if line.startswith(prefix + " "):
            name, _, value = line[len(prefix) + 1:].partition(" = ")
            try:
                values[name.strip()] = float(value)
            except ValueError as error:
                raise BenchError(f"unparsed line '{line}'") from error
    return values


def operating_point(workdir, env):
    """Node voltages at the end of a supply ramp, and the transistor-level S21
    with the same cells."""
    measures = [f"meas tran {name} avg v({node}) from=350n to=400n" for name, node in OP_NODES.items()]
    echoes = [f'echo "op {name} = $&{name}"' for name in OP_NODES]
    body = f"""
xsupply vcc iref 0 supply vdd={{vdd}} tramp=100n
xdut p1 rfout vcc 0 iref en lna
xenable en vcc 0 enable_driver
xload rfout p2 0 mixer_load
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50
rport2 p2 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 400n 0 0.5n
{chr(10).join(measures)}
{chr(10).join(echoes)}
ac lin 221 1G 12G
wrdata transistor_s21.txt v(p1) v(p2)
.endc
"""
    log = run(workdir, "operating_point", body, env)
    values = echoed(log, "op")
    missing = [name for name in OP_NODES if name not in values]
    if missing:
        raise BenchError(f"operating point lacks {missing}")
    return values


def transistor_s21(workdir, frequency):
    rows = np.loadtxt(workdir / "transistor_s21.txt", skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise BenchError("transistor_s21.txt is not frequency, v(p1) and v(p2) in real and imaginary")
    # One EMF of 1 V behind 50 ohm, so S21 = 2 v(p2)
    s21 = 2 * (rows[:, 3] + 1j * rows[:, 4])
    return np.interp(frequency, rows[:, 0], 20 * np.log10(np.abs(s21)))


def transistor_iip3(workdir, env):
    """The two-tone bench's own deck on the same cells, measured as that bench is."""
    lines = (ROOT / "benches/twotone.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines
                     if not re.match(r"\s*\.(include|end)\b", line, re.IGNORECASE))
    run(workdir, "twotone", body, env)
    figures_of = tones.twotone_figures([workdir / name for name in tones.TWOTONE_FILES])
    return figures_of["iip3_dbm"]


# CORE NETLIST

def core_instances(netlist):
    """Kit devices of the core subcircuit: (name, nodes, model, parameters)."""
    text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text()).lower()
    match = re.search(r"^\.subckt\s+core\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no subcircuit core in {netlist}")
    devices = []
    for line in match.group(1).splitlines():
        tokens = re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()
        if not tokens or not tokens[0].startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        devices.append((positional[0], positional[1:-1], positional[-1], parameters))
    return devices


def find(devices, model, test, what):
    chosen = [device for device in devices if device[2] == model and test(device[1])]
    if not chosen:
        raise BenchError(f"the core has no {what}")
    return chosen


# DEVICE CHARACTERISATION

def characterise(workdir, env, op, core):
    """Q1 and Q2 units at their operating points, and every rppd of the core."""
    q1 = find(core, "npn13g2", lambda nodes: nodes[:3] == ["x", "base", "emit"], "Q1")
    q2 = find(core, "npn13g2", lambda nodes: nodes[:3] == ["out", "vcas", "x"], "Q2")
    if len({device[3].get("nx") for device in q1}) != 1 or len(q2) != 1:
        raise BenchError("Q1 units differ in size, or Q2 is not one instance")
    nx1, nx2 = q1[0][3]["nx"], q2[0][3]["nx"]
    resistors = [device for device in core if device[2] == "rppd"]

    bias = {
        "q1": (op["base"] - op["emit"], op["x"] - op["emit"], nx1),
        "q2": (op["vcas"] - op["x"], op["out"] - op["x"], nx2),
    }
    lines = []
    for name, (vbe, vce, nx) in bias.items():
        lines += [f"vb{name} b{name} 0 dc {vbe:.6f}", f"vc{name} c{name} 0 dc {vce:.6f}",
                  f"x{name} c{name} b{name} 0 0 npn13G2 Nx={nx}"]
    for index, (_, _, _, parameters) in enumerate(resistors):
        size = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines += [f"vr{index} r{index} 0 dc 0.01", f"xr{index} r{index} 0 0 rppd {size}"]

    echoes = []
    for name in bias:
        for value in DEVICE_VALUES:
            echoes += [f"let {name}_{value} = @q.x{name}.qnpn13g2[{value}]",
                       f'echo "{name} {value} = $&{name}_{value}"']
        echoes += [f"let {name}_dtemp = v(x{name}.t)", f'echo "{name} dtemp = $&{name}_dtemp"']
    echoes += [f'echo "r {index} = $&r{index}"' for index in range(len(resistors))]
    body = "\n".join(lines) + "\n.control\nset num_threads=1\nop\n" + "\n".join(
        [f"let r{index} = -0.01/i(vr{index})" for index in range(len(resistors))] + echoes) + \
        "\nshowmod q.xq1.qnpn13g2\nshowmod q.xq2.qnpn13g2\n.endc"
    log = run(workdir, "units", body, env)

    units = {name: echoed(log, name) for name in bias}
    ohms = echoed(log, "r")
    models = showmod(log)
    rppd = {tuple(sorted(device[1][:2])): ohms[str(index)] for index, device in enumerate(resistors)}
    return units, models, rppd, bias, (len(q1), nx1)


def showmod(log):
    """Model parameters of the two units in the order printed."""
    tables, current = [], None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "model":
            current = {}
            tables.append(current)
        elif current is not None and len(words) == 2:
            try:
                current[words[0]] = float(words[1])
            except ValueError:
                pass
    if len(tables) != 2:
        raise BenchError(f"expected two model tables, read {len(tables)}")
    return dict(zip(("q1", "q2"), tables))


def taylor_terms(workdir, env, bias, dtemp, name):
    """Second and third Taylor terms of ic, ib and the inner charges of a unit,
    and the temperature terms of ic and gm.

    The unit is swept with its self-heating off and its temperature raised by
    its own rise at the operating point, and again 1 K below and above it.
    """
    vbe, vce, nx = bias
    names = ("gm", "gpi", "cbe", "cbc", "vbe", "vbc", "ic")
    saves = " ".join(f"@q.xq.qnpn13g2[{name}]" for name in names)
    lines = [f"vb b 0 dc {vbe:.6f}", f"vc c 0 dc {vce:.6f}",
             f"xq c b 0 0 npn13G2 Nx={nx} selft=0 dtemp={{rise}}", f".param rise = {dtemp:.4f}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saves}",
             f"dc vc {vce - 5 * SWEEP_VOLTS:.6f} {vce + 5 * SWEEP_VOLTS:.6f} {SWEEP_STEP * 5}",
             f"wrdata {name}_sweep_vce.txt {saves}"]
    for label, offset in (("cool", -1), ("", 0), ("warm", 1)):
        # reset forgets the saved device values, so they are saved again
        lines += [f"alterparam rise = {dtemp + offset:.4f}", "reset", f"save {saves}",
                  f"dc vb {vbe - SWEEP_VOLTS:.6f} {vbe + SWEEP_VOLTS:.6f} {SWEEP_STEP}",
                  f"wrdata {name}_sweep_vbe{label}.txt {saves}"]
    run(workdir, f"{name}_taylor", "\n".join(lines + [".endc"]), env)
    base_sweep = read_sweep(workdir / f"{name}_sweep_vbe.txt", names)
    collector_sweep = read_sweep(workdir / f"{name}_sweep_vce.txt", names)
    cool, warm = (read_sweep(workdir / f"{name}_sweep_vbe{label}.txt", names) for label in ("cool", "warm"))

    def series(sweep, x, value, centre):
        # value = k1 + 2 k2 dx + 3 k3 dx^2 + ... about the operating point. A
        # fifth-order fit keeps the higher terms of the exponential out of k3.
        return np.polynomial.polynomial.polyfit(sweep[x] - centre, sweep[value], 5)

    vbe_op = base_sweep["vbe"][len(base_sweep["vbe"]) // 2]
    vbc_op = collector_sweep["vbc"][len(collector_sweep["vbc"]) // 2]
    gm, gpi, cbe = (series(base_sweep, "vbe", name, vbe_op) for name in ("gm", "gpi", "cbe"))
    cbc = series(collector_sweep, "vbc", "cbc", vbc_op)
    gt, gmt = ((series(warm, "vbe", name, vbe_op)[0] - series(cool, "vbe", name, vbe_op)[0]) / 2
               for name in ("ic", "gm"))
    return dict(gm2=gm[1] / 2, gm3=gm[2] / 3, gpi2=gpi[1] / 2, gpi3=gpi[2] / 3,
                cbe2=cbe[1] / 2, cbe3=cbe[2] / 3, cbc2=cbc[1] / 2, cbc3=cbc[2] / 3, gt=gt, gmt=gmt)


def read_sweep(path, names):
    try:
        rows = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != 1 + len(names) or rows.shape[0] < 11:
        raise BenchError(f"{path} is not a sweep of {len(names)} values")
    return {name: rows[:, index + 1] for index, name in enumerate(names)}


# PARAMETERS

def transistor(unit, model, kelvin, terms=None):
    """A unit's hybrid-pi. rbx, re and rcx follow VBIC's (T/Tnom)^X laws."""
    ratio = kelvin / (model["tnom"] + KELVIN)
    return Transistor(
        ic=unit["ic"], ib=unit["ib"], gm=unit["gm"], gpi=unit["gpi"], go=max(unit["go"], 0.0),
        cbe=unit["cbe"], cbex=unit["cbex"], cbc=unit["cbc"], cbcx=unit["cbcx"] + unit["cbep"],
        ccs=unit["cbcp"], cbeo=model["cbeo"], cbco=model["cbco"], rbx=model["rbx"] * ratio ** model["xrbx"], rbi=1 / unit["gx"],
        re=model["re"] * ratio ** model["xre"], rcx=model["rcx"] * ratio ** model["xrcx"],
        kelvin=kelvin, **(terms or {}))


def passives(workdir, env):
    """Every R, L and C of the amplifier after ngspice's own expansion.

    The kit's MOS of the enable stage expand into lines longer than ngspice's
    listing holds, and they carry no R, L or C, so they are left out of the
    copy that is expanded.
    """
    text = re.sub(r"\n\s*\+", " ", Path(env["SIGNOFF_NETLIST"]).read_text())
    netlist = workdir / "model_netlist.spice"
    netlist.write_text("".join(line for line in text.splitlines(keepends=True) if not MOS.search(line)))
    cells = workdir / "model_cells.spice"
    cells.write_text(f'.include "{netlist}"\n.include "{ROOT / "cells/lna.sp"}"\n')
    devices = expand(cells, ["xa rfin rfout vcc 0 iref ibias ibias en amplifier"],
                     header=env["SIGNOFF_HEADER"], workdir=workdir / "listing")
    return [device for device in devices if device.kind in "rlc"]


def read_ladder(devices):
    """The ladder's sections by their nodes. Any element left over fails."""
    prefix = "xa.xladder."
    own = [device for device in devices if device.name.split(".", 1)[1].startswith(prefix)]
    names = {"rfin": "rfin", "xa.xladder.lad": "lad", "xa.vrf": "vrf", "xa.base": "base", "0": "0"}
    used = set()

    def short(node):
        return names.get(node, node)

    def caps_between(a, b):
        total = 0.0
        for device in own:
            if device.kind == "c" and {short(node) for node in device.nodes} == {a, b}:
                total += device.value
                used.add(device.name)
        return total

    def inductor(a, b):
        for coil in (device for device in own if device.kind == "l" and short(device.nodes[0]) == a):
            middle = coil.nodes[1]
            for loss in (device for device in own if device.kind == "r" and middle in device.nodes):
                other = loss.nodes[1] if loss.nodes[0] == middle else loss.nodes[0]
                if short(other) == b:
                    used.update((coil.name, loss.name))
                    return coil.value, loss.value
        raise BenchError(f"no inductor from {a} to {b} in the ladder")

    contact = [device for device in own if device.kind == "r" and "rfin" in device.nodes and device.value <= 1.0]
    if len(contact) != 1:
        raise BenchError("the ladder has no single MIM contact on RFIN")
    plate = contact[0].nodes[1] if contact[0].nodes[0] == "rfin" else contact[0].nodes[0]
    names[plate] = "cc"
    used.add(contact[0].name)

    l1, r1 = inductor("lad", "vrf")
    lg, rg = inductor("lad", "base")
    ladder = Ladder(c_in=caps_between("rfin", "0"), c_cc=caps_between("cc", "lad"), r_cc=contact[0].value,
                    c_lad=caps_between("lad", "0"), l1=l1, r1=r1, c_vrf=caps_between("vrf", "0"),
                    lg=lg, rg=rg, c_base=caps_between("base", "0"))
    left = [device.name for device in own if device.name not in used]
    if left:
        raise BenchError(f"ladder elements outside the model: {left}")
    return ladder


def read_inductor(devices, instance):
    own = {device.name.rsplit(".", 1)[1]: device for device in devices
           if device.name.split(".", 1)[1].startswith(f"xa.{instance}.")}
    try:
        return Inductor(l=own["l1"].value, r=own["r1"].value, c_a=own["c1"].value, c_b=own["c2"].value)
    except KeyError as error:
        raise BenchError(f"inductor {instance} lacks {error}") from error


def read_route(devices, kelvin):
    """The EMIT route's resistance beyond xstrap's own, at the corner's temperature."""
    route = [device for device in devices if device.name.split(".", 1)[1] == "xa.xwiring.rroute"]
    if len(route) != 1:
        raise BenchError("the amplifier has no rroute")
    return route[0].value * (1 + route[0].tc1 * (kelvin - NOMINAL_KELVIN))


CORE_NODES = {"xa.base": "base", "xa.emit": "emit", "xa.xcore.x": "x", "rfout": "out",
              "xa.peak": "peak", "xa.xcore.odamp": "odamp", "xa.vrf": "vrf", "xa.vbias": "vbias",
              "vcc": "vcc", "xa.xcore.vccd": "vccd", "xa.xcore.vcas": "vcas"}


def read_core_caps(devices):
    """Capacitors of the core between the model's nodes; every other core net is AC ground."""
    root = joined(devices)
    named = {root(node): model for node, model in CORE_NODES.items()}
    pairs = {}
    for device in devices:
        if device.kind != "c" or not device.name.split(".", 1)[1].startswith("xa.xcore."):
            continue
        a, b = sorted(named.get(root(node), "0") for node in device.nodes)
        if a != b:
            pairs[(a, b)] = pairs.get((a, b), 0.0) + device.value
    return pairs


def build_amplifier(op, units, models, rppd, terms, q1_shape, devices, kelvin):
    count, _ = q1_shape

    def device(name):
        heating = dict(rth=models[name]["rth"], cth=models[name]["cth"],
                       vce=units[name]["vbe"] - units[name]["vbc"])
        return transistor(units[name], models[name], kelvin + units[name]["dtemp"],
                          {**terms[name], **heating})

    q1, q2 = device("q1").parallel(count), device("q2")
    caps = read_core_caps(devices)

    def resistor(a, b):
        key = tuple(sorted((a, b)))
        if key not in rppd:
            raise BenchError(f"the core has no rppd between {a} and {b}")
        return rppd[key]

    r_iso = resistor("vbias", "vrf")
    helper_current = ((op["vbias"] - op["vrf"]) / r_iso + op["vbias"] / resistor("vbias", "vee")
                      + (op["vbias"] - op["refb"]) / resistor("refb", "vbias"))
    bias = Bias(c_vrf=caps.pop(("0", "vrf"), 0.0), r_iso=r_iso,
                g_helper=helper_current / (blocks.THERMAL_VOLTAGE_PER_KELVIN * kelvin))
    load = Load(rl=resistor("peak", "vcc"), peaking=read_inductor(devices, "xlpk"),
                r_damp=resistor("odamp", "out"), c_damp=caps.pop(("0", "odamp"), 0.0),
                c_mixer=MIXER_FARADS, c_block=BLOCK_FARADS)
    supply = Supply(c_vcc=caps.pop(("0", "vcc"), 0.0), r_damp=resistor("vcc", "vccd"),
                    c_damp=caps.pop(("0", "vccd"), 0.0), l_bond=BOND_HENRIES, r_bond=BOND_OHMS)
    c_ex = caps.pop(("base", "emit"), 0.0)
    strap = read_inductor(devices, "xstrap")
    strap = replace(strap, r=strap.r + read_route(devices, kelvin))
    return Amplifier(ladder=read_ladder(devices), bias=bias, supply=supply,
                     c_vcas=caps.pop(("0", "vcas"), 0.0), q1=q1, q2=q2,
                     strap=strap, le=read_inductor(devices, "xle"),
                     load=load, c_ex=c_ex, caps=[(a, b, value) for (a, b), value in caps.items()],
                     kelvin=kelvin)


# OUTPUT

def write_curves(workdir, amplifier):
    s = figures.sparameters(amplifier, CURVE_HZ)
    nf = 10 * np.log10(figures.noise(amplifier, CURVE_HZ)[0])
    iip3 = [figures.iip3_dbm(amplifier, frequency) for frequency in CURVE_HZ]
    with open(workdir / "model_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "s21_db", "s11_db", "s22_db", "nf_db", "iip3_dbm"])
        for row in zip(CURVE_HZ, figures.db(s[:, 1, 0]), figures.db(s[:, 0, 0]),
                       figures.db(s[:, 1, 1]), nf, iip3):
            writer.writerow([f"{value:.6g}" for value in row])
    return s, nf


def write_budget(workdir, amplifier):
    factor, noise_parts = figures.noise(amplifier, BUDGET_HZ)
    gain, gain_parts = figures.gain_budget(amplifier, BUDGET_HZ)
    budget = {
        "noise": {"frequencies_hz": list(BUDGET_HZ), "total_factor": factor.tolist(),
                  "parts": {name: value.tolist() for name, value in noise_parts.items()}},
        "gain": {"frequencies_hz": list(BUDGET_HZ), "total_db": gain.tolist(),
                 "parts": {name: value.tolist() for name, value in gain_parts.items()}},
    }
    (workdir / "model_budget.json").write_text(json.dumps(budget, indent=1) + "\n")


def write_iip3_steps(workdir, amplifier):
    with open(workdir / "model_iip3_steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "iip3_dbm"])
        for label, value in figures.iip3_steps(amplifier, TONES_HZ[0]).items():
            writer.writerow([label, f"{value:.4f}"])


def build(workdir, env):
    """The amplifier with its parameters from the corner's own simulations, and
    the unit data the figures need."""
    kelvin = float(env["SIGNOFF_TEMP"]) + KELVIN
    op = operating_point(workdir, env)
    core = core_instances(env["SIGNOFF_NETLIST"])
    units, models, rppd, bias, q1_shape = characterise(workdir, env, op, core)
    terms = {name: taylor_terms(workdir, env, bias[name], units[name]["dtemp"], name) for name in bias}
    devices = passives(workdir, env)
    amplifier = build_amplifier(op, units, models, rppd, terms, q1_shape, devices, kelvin)
    (workdir / "model_parameters.txt").write_text(repr(amplifier) + "\n")
    return amplifier, units["q1"]["ic"] * q1_shape[0]


# FIGURES

def model_figures(workdir, env):
    amplifier, q1_current = build(workdir, env)
    s, nf = write_curves(workdir, amplifier)
    write_budget(workdir, amplifier)
    write_iip3_steps(workdir, amplifier)
    in_band = (CURVE_HZ >= 3.1e9) & (CURVE_HZ <= 8e9)
    model_s21_5g = float(figures.db(figures.sparameters(amplifier, S21_CHECK_HZ)[0, 1, 0]))
    transistor_s21_5g = float(transistor_s21(workdir, S21_CHECK_HZ))
    return {
        "iip3_dbm": figures.iip3_dbm(amplifier, TONES_HZ[0], TONES_HZ[1] - TONES_HZ[0]),
        "s21_error_db": abs(model_s21_5g - transistor_s21_5g),
        "s21_5g_db": model_s21_5g,
        "transistor_s21_5g_db": transistor_s21_5g,
        "s21_min_db": figures.db(s[in_band, 1, 0]).min(),
        "s11_max_db": figures.db(s[in_band, 0, 0]).max(),
        "s22_max_db": figures.db(s[in_band, 1, 1]).max(),
        "nf_max_db": nf[in_band].max(),
        "nf_4g_db": float(np.interp(4e9, CURVE_HZ, nf)),
        "q1_current_ma": q1_current * 1e3,
    }


def agreement_figures(workdir, env):
    # The model is built again here, because benches share no results
    amplifier, _ = build(workdir, env)
    model = figures.iip3_dbm(amplifier, TONES_HZ[0], TONES_HZ[1] - TONES_HZ[0])
    transistor = transistor_iip3(workdir, env)
    return {
        "iip3_model_dbm": model,
        "iip3_transistor_dbm": transistor,
        "iip3_error_db": model - transistor,
    }


PARTS = {"figures": model_figures, "twotone": agreement_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in PARTS:
        raise BenchError(f"usage: python3 benches/model.py {'|'.join(PARTS)}")
    env = environment()
    values = PARTS[argv[0]](Path(env["SIGNOFF_DIR"]), env)
    for name, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}, not a finite number")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ListingError, SpiceOutputError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
