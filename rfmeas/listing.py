import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

TITLE = "expanded listing"
DECK = "expand.cir"
LISTING = "expand.lst"
LOG = "expand.log"

LINE = re.compile(r"\s*\d+ : (.*)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ListingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str  # full path, e.g. c.xl.cpad
    kind: str
    nodes: tuple  # every positional field for kinds other than R, L and C
    value: float | None = None  # ohm, henry or farad
    tc1: float = 0.0  # first-order temperature coefficient of a resistor, per K


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ListingError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def fields(card):
    tokens = re.sub(r"\s*=\s*", "=", re.sub(r"[()]", " ", card)).split()
    positional = [token for token in tokens if "=" not in token]
    named = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, named


# MODEL CAPACITORS

def model_capacitance(card, model, named):
    # l and w are taken as printed. The kit's cmim_core is given in um with cj per um2,
    # so a 44.67 um square is 3.0 pF. TC1 and TC2 are left out because they move C by
    # less than 0.05 % from -40 to 125 C.
    if model is None or model[0] != "c" or "cj" not in model[1]:
        raise ListingError(f"no capacitor model with cj for '{card}'")
    parameters = model[1]
    if "narrow" in parameters or "short" in parameters:
        raise ListingError(f"narrow and short are not supported: '{card}'")
    if "l" not in named or "w" not in named:
        raise ListingError(f"model capacitor without l and w: '{card}'")
    length, width = number(named["l"]), number(named["w"])
    sidewall = number(parameters.get("cjsw", "0"))
    return number(parameters["cj"]) * length * width + 2 * sidewall * (length + width)


# LISTING

def passive(card, models):
    positional, named = fields(card)
    name, kind = positional[0], positional[0][0]
    rest = positional[3:]
    if len(positional) < 3 or len(rest) > 1:
        raise ListingError(f"cannot read '{card}'")

    if rest and NUMBER.fullmatch(rest[0]):
        value = number(rest[0])
    elif rest and kind == "c":
        value = model_capacitance(card, models.get(rest[0]), named)
    elif not rest and kind in named:
        value = number(named[kind])
    else:
        raise ListingError(f"no value in '{card}'")

    multiplier = number(named.get("m", "1"))
    if kind == "c":
        value *= multiplier * number(named.get("scale", "1"))
    else:
        value /= multiplier
    return Device(name, kind, tuple(positional[1:3]), value, number(named.get("tc1", "0")))


def read_listing(text):
    cards = []
    for line in text.splitlines():
        if not line.strip() or line.strip().lower() == TITLE:
            continue
        match = LINE.fullmatch(line.rstrip())
        if not match:
            raise ListingError(f"unreadable listing line '{line.strip()}'")
        card = match.group(1).strip().lower()
        if card != TITLE:
            cards.append(card)

    models = {}
    for card in cards:
        if card.startswith(".model"):
            positional, named = fields(card)
            if len(positional) < 3:
                raise ListingError(f"cannot read '{card}'")
            models[positional[1]] = (positional[2], named)

    devices = []
    for card in cards:
        if card.startswith("."):
            continue
        if not card[0].isalpha():
            raise ListingError(f"cannot read '{card}'")
        if card[0] in "rlc":
            devices.append(passive(card, models))
        else:
            positional = fields(card)[0]
            devices.append(Device(positional[0], card[0], tuple(positional[1:])))
    if not devices:
        raise ListingError("the listing holds no device")
    return devices


def expand(netlist, instances, header=None, workdir="."):
    """Devices of the instances after ngspice has expanded every subcircuit and
    parameter, read from its 'listing e' in workdir."""
    sources = [Path(path) for path in (header, netlist) if path is not None]
    for path in sources:
        if not path.is_file():
            raise ListingError(f"{path} does not exist")
    if shutil.which("ngspice") is None:
        raise ListingError("ngspice is not on the path")

    # quit ends the batch run before ngspice looks for an analysis, which it would report as an error
    deck = [TITLE, *(f'.include "{path.resolve()}"' for path in sources), *instances,
            ".control", "set num_threads=1", f"listing e > {LISTING}", "quit", ".endc", ".end"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / DECK).write_text("\n".join(deck) + "\n")
    (workdir / LISTING).unlink(missing_ok=True)

    run = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, capture_output=True, text=True)
    (workdir / LOG).write_text(run.stdout + run.stderr)
    # A clean expansion leaves stderr empty, so a warning there fails as well
    complaints = [line.strip() for line in run.stdout.splitlines()
                  if re.search(r"error|warning", line, re.IGNORECASE)]
    complaints += [line.strip() for line in run.stderr.splitlines() if line.strip()]
    if run.returncode or complaints:
        detail = " | ".join(complaints)
        raise ListingError(f"ngspice exited {run.returncode} on {workdir / DECK}: {detail}")
    if not (workdir / LISTING).is_file():
        raise ListingError(f"ngspice wrote no {workdir / LISTING}")
    return read_listing((workdir / LISTING).read_text())


def joined(devices, ohms=1.0):
    """Node map that merges the ends of every resistor of at most ohms.

    The kit's cap_cmim reaches its plate through 55 mOhm, so with the default
    a MIM is seen from the net it is drawn on.
    """
    parent = {}

    def root(node):
        while node in parent:
            node = parent[node]
        return node

    for device in devices:
        if device.kind == "r" and device.value <= ohms:
            first, second = (root(node) for node in device.nodes)
            if first != second:
                parent[first] = second
    return root
