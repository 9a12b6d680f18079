import math
import os
import sys
from pathlib import Path

from .spice import SpiceOutputError


def run_directory():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise ValueError("SIGNOFF_DIR is not set")
    directory = Path(name)
    if not directory.is_dir():
        raise ValueError(f"SIGNOFF_DIR {name} is not a directory")
    return directory


def post_main(program, benches, argv=None):
    """Run one bench's figure function on SIGNOFF_DIR and print its figures as
    'name = number', or print the reason to stderr and return non-zero.

    A figure function returns the figures, or the figures and a function that
    writes its files, which is called only once every figure is finite."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {program} {'|'.join(benches)}", file=sys.stderr)
        return 2

    try:
        directory = run_directory()
        result = benches[argv[0]](directory)
        figures, write = result if isinstance(result, tuple) else (result, None)

        # A perfect match or a unilateral two-port gives an infinite figure,
        # which is refused rather than printed as a number.
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}, not a finite number")
        if write is not None:
            write(directory)
    except (SpiceOutputError, ValueError, OSError) as error:
        print(f"{program} {argv[0]}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
