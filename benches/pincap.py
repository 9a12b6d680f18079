import os
import re
import sys
from itertools import takewhile
from pathlib import Path

# The bench runs as a script, which leaves the project root off the import path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas.listing import ListingError, expand, joined  # noqa: E402

CELL = "ladder"
PIN = "rfin"
GROUND_PORT = "vee"
JOINING_OHM = 1.0  # the kit's cap_cmim reaches its plate through 55 mOhm


class BenchError(Exception):
    pass


def ports(netlist):
    text = re.sub(r"\s*=\s*", "=", re.sub(r"\n\s*\+", " ", Path(netlist).read_text())).lower()
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", CELL]:
            return list(takewhile(lambda token: "=" not in token and token != "params:", tokens[2:]))
    raise BenchError(f"no subcircuit '{CELL}' in {netlist}")


def pin_capacitance(devices):
    # Nodes joined by a resistor of at most 1 ohm count as one node, so a shunt
    # cap_cmim on the pin is seen through its access resistor
    root = joined(devices, JOINING_OHM)
    pin, ground = root(PIN), root("0")

    # DC net of the pin
    reached = {pin}
    conductors = [{root(node) for node in device.nodes} for device in devices if device.kind in "rl"]
    while any(ends & reached and not ends <= reached for ends in conductors):
        for ends in conductors:
            if ends & reached:
                reached |= ends
    if ground in reached:
        raise BenchError(f"{PIN} has a DC path to ground, so its capacitance is undefined")

    total = 0.0
    for device in devices:
        ends = [root(node) for node in device.nodes]
        if device.kind not in "rlc" and reached & set(ends):
            raise BenchError(f"{device.name} on {PIN} cannot be sized")
        if pin not in ends or ends == [pin, pin]:
            continue
        other = ends[1] if ends[0] == pin else ends[0]
        if device.kind == "c" and other == ground:
            print(f"pincap: {device.name} {device.value * 1e15:.3f} fF to ground", file=sys.stderr)
            total += device.value
        else:
            print(f"pincap: {device.name} excluded, in series to {other}", file=sys.stderr)

    if not total > 0:
        raise BenchError(f"no capacitance from {PIN} to ground in '{CELL}'")
    return total


def main():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise BenchError(f"{', '.join(unset)} not set")
    netlist, header, workdir = (os.environ[name] for name in names)
    if not os.path.isfile(netlist):
        raise BenchError(f"netlist {netlist} does not exist")

    nodes = ports(netlist)
    for port in (PIN, GROUND_PORT):
        if port not in nodes:
            raise BenchError(f"subcircuit '{CELL}' has no port '{port}' (ports: {' '.join(nodes)})")
    nodes = ["0" if node == GROUND_PORT else node for node in nodes]

    devices = expand(netlist, [f"x{CELL} {' '.join(nodes)} {CELL}"], header=header, workdir=workdir)
    print(f"rfin_ff = {pin_capacitance(devices) * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ListingError, OSError) as error:
        print(f"pincap: {error}", file=sys.stderr)
        sys.exit(1)
