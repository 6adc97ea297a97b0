"""Command line: ``python3 -m measure BENCH``.

Reads ``$SIGNOFF_DIR/BENCH.dat`` and ``$SIGNOFF_DIR/BENCH.par`` (SIGNOFF_DIR
defaults to the current directory) and prints the bench's figures as
``name = number``, one per line, exit status 0. The worst junctions of a
bench with a forward-bias figure follow on lines of another form. On any
MeasureError it prints the reason to stderr, prints no figure and exits with
status 1.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .benches import BENCHES, measure_bench
from .errors import MeasureError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Measure the figures of one abarect bench run.",
        epilog="Benches: " + ", ".join(
            f"{name} ({', '.join(b.figures)})" for name, b in BENCHES.items()
        ),
    )
    parser.add_argument("bench", help="bench name; files BENCH.dat and BENCH.par")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    notes: list[str] = []
    try:
        figures = measure_bench(args.bench, folder, notes)
    except MeasureError as exc:
        sys.stdout.write("".join(f"{line}\n" for line in notes))
        print(f"measure {args.bench}: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    sys.stdout.write("".join(f"{line}\n" for line in notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
