"""The model bench: block runs, the model fitted to them, and one transistor run.

Runs under signoff as a command bench. It takes the corner's header and the
configured netlists from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR, and prints its figures as 'name = number'.
"""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

from measure.benches import measure_bench
from measure.errors import MeasureError

from . import blocks as blk
from .rectifier import ModelError, operating_point

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELL_INCLUDE = re.compile(r"^\.include\s+\.\./cells/(rect_core|clamp)\.spice\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# The kit's models read W as the total width of nf fingers only with
# ngbehavior=hsa. A .spiceinit in the run folder is read in place of the one
# that signoff gives ngspice through SPICE_USERINIT_DIR, so each deck gets
# signoff's lines, or these where there are none.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def spiceinit() -> str:
    """The .spiceinit lines of each block deck: signoff's own, else SPICEINIT."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    given = Path(folder) / ".spiceinit" if folder else None
    return given.read_text() if given and given.is_file() else SPICEINIT


def deck_text(name: str, header: Path, netlist: Path) -> str:
    """A bench deck with the corner's header, the configured cells and absolute includes."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    out = [lines[0], f".include {header}"]
    cells_done = False
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            if not cells_done:
                out.append(f".include {netlist}")
                cells_done = True
            continue
        m = INCLUDE.match(line)
        if m:
            line = f"{m.group(1)}{(BENCHES / m.group(2)).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(name: str, folder: Path, header: Path, netlist: Path) -> tuple[Path, dict[str, float]]:
    """Run one deck in its own folder, one thread, and return the folder and its figures."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(spiceinit())
    deck = where / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    with open(where / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (where / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {name} (exit {done.returncode}): "
                         f"{errors[0].strip() if errors else 'see ' + str(where / name)}.log")
    return where, blk.read_figures(text)


def transistor_pce(where: Path) -> dict[str, float]:
    """The fast bench's own measurement of its run."""
    try:
        return measure_bench("fast", where)
    except MeasureError as exc:
        raise ModelError(f"measure fast failed: {exc}") from None


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vpeak = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"model bench: ${exc.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        # BLOCK RUNS
        _, passes = run_deck("pass_stage", folder, header, netlist)
        _, fast_cmp = run_deck("comparator", folder, header, netlist)
        fast_blocks = blk.blocks(fast_cmp, passes)
        fast_tank = blk.tank(BENCHES / "fast.sp")

        # MODEL
        fast_op = operating_point(fast_blocks, fast_tank, vpeak)

        # TRANSISTORS
        where, _ = run_deck("fast", folder, header, netlist)
        measured = transistor_pce(where)
        (pce,) = blk.need(measured, ["pce_pct"], "measure fast")
    except ModelError as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1

    record = {
        "vpeak": vpeak,
        "pass_stage": passes,
        "comparator": fast_cmp,
        "op": asdict(fast_op),
        "transistor": measured,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")

    figures = {
        "model_pce_pct": fast_op.pce_pct,
        "transistor_pce_pct": pce,
        "pce_error_pp": abs(fast_op.pce_pct - pce),
        "model_vout_ratio": fast_op.vout / vpeak,
        "model_reverse_charge_pct": fast_op.reverse_charge_pct,
        "model_control_current_ua": 1e6 * fast_op.control_current,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
