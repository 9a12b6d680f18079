import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, bench, directory, timeout=300):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", module, bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=timeout)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unparsed line {line!r}"
        figures[name] = float(value)
    return figures
