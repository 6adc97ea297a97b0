"""Plots of the datasheet from one sign-off run of signoff/abarect.toml and the model.

Usage: python3 doc/datasheet.py RUN OUTDIR, where RUN is the run's folder
(build/signoff/abarect after `signoff run signoff/abarect.toml`).
"""

from __future__ import annotations

import json
import sys
from dataclasses import asdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.data import load_par  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from model import blocks as blk  # noqa: E402
from model.rectifier import ModelError, operating_point  # noqa: E402

PEAKS = np.round(np.arange(3.3, 5.01, 0.1), 2)
SIZE = (5.2, 3.4)


def figures(path: Path) -> dict[str, float]:
    if not path.exists():
        raise ModelError(f"{path} is missing")
    return blk.read_figures(path.read_text())


def model_runs(spec: Path) -> dict[float, dict]:
    """Each amplitude's record written by the model bench at tt."""
    runs = {}
    for path in sorted(spec.glob("model/tt_vdd_*/model.json")):
        record = json.loads(path.read_text())
        runs[float(record["vpeak"])] = record
    if not runs:
        raise ModelError(f"{spec}/model holds no model.json at tt")
    return runs


def nearest(runs: dict[float, dict], vpeak: float) -> dict:
    return runs[min(runs, key=lambda v: abs(v - vpeak))]


def fast_blocks_at(runs: dict[float, dict], vpeak: float) -> blk.Blocks:
    """Fast-mode blocks, each parameter interpolated between the amplitudes run
    and held beyond them."""
    peaks = sorted(runs)
    each = [asdict(blk.blocks(runs[v]["comparator"], runs[v]["pass_stage"])) for v in peaks]
    return blk.Blocks(**{name: float(np.interp(vpeak, peaks, [b[name] for b in each]))
                         for name in each[0]})


def input_power(pce_pct: float, vout: float, rload: float) -> float:
    """Input power (mW) of a transistor run from its PCE and mean VOUT."""
    return 1e3 * vout**2 / rload / (pce_pct / 100)


def main(run: Path, out: Path) -> int:
    spec = run / "spec"
    runs = model_runs(spec)
    fast_tank = blk.tank(ROOT / "benches" / "fast.sp")
    slow_tank = blk.tank(ROOT / "benches" / "slow.sp")

    # MODEL CURVES
    # Fast mode interpolates the blocks between the amplitudes run. Slow mode
    # takes the comparator_slow run at tt and the pass stage of the 3.6 V model
    # run.
    fast_curve, slow_curve = [], []
    slow_cmp = figures(spec / "comparator_slow" / "tt" / "run.log")
    base = nearest(runs, 3.6)
    slow_blocks = blk.blocks(slow_cmp, base["pass_stage"])
    for vpeak in PEAKS:
        fast_curve.append(operating_point(fast_blocks_at(runs, vpeak), fast_tank, vpeak))
        slow_curve.append(operating_point(slow_blocks, slow_tank, vpeak))

    # TRANSISTOR POINTS
    fast_points = []
    for vpeak, record in sorted(runs.items()):
        t = record["transistor"]
        vout = t["vout_ratio"] * t["input_peak_v"]
        fast_points.append((t["input_peak_v"], vout, t["pce_pct"],
                            input_power(t["pce_pct"], vout, fast_tank.rload)))
    slow_points = []
    for folder in sorted((spec / "slow").glob("tt*")):
        t = figures(folder / "post.log")
        vout = t["vout_ratio"] * t["input_peak_v"]
        slow_points.append((t["input_peak_v"], vout, t["pce_pct"],
                            input_power(t["pce_pct"], vout, slow_tank.rload)))

    # PCE AGAINST INPUT POWER, VOUT AGAINST INPUT PEAK
    # Past the highest amplitude run, the fast blocks are held: dashed
    inside = PEAKS <= max(runs) + 1e-9
    outside = PEAKS >= max(runs) - 1e-9
    pce = {"x": lambda op: 1e3 * op.p_in, "y": lambda op: op.pce_pct, "px": 3, "py": 2,
           "xlabel": "Input power (mW)", "ylabel": "PCE (%)",
           "title": "PCE, 3.3 to 5.0 V peak, 2 kOhm || 1 nF, tt", "file": "datasheet_pce.png"}
    vout = {"x": lambda op: op.vpeak, "y": lambda op: op.vout, "px": 0, "py": 1,
            "xlabel": "Input peak (V)", "ylabel": "Mean VOUT (V)",
            "title": "VOUT, 2 kOhm || 1 nF, tt", "file": "datasheet_vout.png"}
    for plot in (pce, vout):
        fast_x = np.array([plot["x"](op) for op in fast_curve])
        fast_y = np.array([plot["y"](op) for op in fast_curve])
        fig, ax = plt.subplots(figsize=SIZE)
        ax.plot(fast_x[inside], fast_y[inside], color="C0", label="fast, 13.56 MHz, model")
        ax.plot(fast_x[outside], fast_y[outside], color="C0", ls="--")
        ax.plot([plot["x"](op) for op in slow_curve], [plot["y"](op) for op in slow_curve],
                color="C1", label="slow, 1 MHz, model")
        for points, marker, colour, mode in ((fast_points, "o", "C0", "fast"),
                                             (slow_points, "s", "C1", "slow")):
            ax.plot([q[plot["px"]] for q in points], [q[plot["py"]] for q in points], marker,
                    color=colour, label=f"{mode}, extracted core")
        ax.set_xlabel(plot["xlabel"])
        ax.set_ylabel(plot["ylabel"])
        ax.set_title(plot["title"])
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(out / plot["file"], dpi=110)
        plt.close(fig)

    # FAST START-UP
    folder = spec / "startup_fast" / "tt"
    names = (folder / "startup_fast.dat").open().readline().split()
    columns = [names.index(n) for n in ("time", "vout", "rfp", "rfn")]
    data = np.loadtxt(folder / "startup_fast.dat", skiprows=1, usecols=columns)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(1e6 * data[:, 0], data[:, 1], color="C0", label="VOUT")
    ax.plot(1e6 * data[:, 0], data[:, 2] - data[:, 3], color="0.6", lw=0.3,
            label="RFP - RFN")
    final = load_par(folder / "startup_fast.par")["final_vout"]
    settle = figures(folder / "post.log")["settle_us"]
    ax.axhline(0.9 * final, color="C3", lw=0.8, ls="--", label="90% of final VOUT")
    ax.axvline(settle, color="C3", lw=0.8)
    ax.set_xlabel("Time (us)")
    ax.set_ylabel("Voltage (V)")
    ax.set_title(f"Fast-mode start-up from 0 V, 3.6 V peak, tt: {settle:.2f} us")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "datasheet_startup.png", dpi=110)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
    except (ModelError, MeasureError, KeyError, ValueError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
