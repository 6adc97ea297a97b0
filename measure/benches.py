"""Which figures each bench prints, and how a bench's files are checked.

A bench BENCH writes, in its run folder, ``BENCH.dat`` and ``BENCH.par``.

* ``steady`` benches: the window of ``BENCH.dat`` must be settled and its
  input peak within LEVEL_TOL of ``target_peak``.
* ``startup`` benches: ``BENCH_cal.dat`` (the calibration run) must be
  settled with its input peak within LEVEL_TOL of ``target_peak``;
  ``BENCH.dat`` is the start-up from 0 V.

Keys of ``BENCH.par``: ``period`` and ``target_peak`` (always needed),
``final_vout`` (start-up), ``tstop`` (checked against the last sample of
``BENCH.dat`` when given), ``cal_tstop`` (the same for ``BENCH_cal.dat``).
Junction pairs come from ``junctions.txt`` in the run folder.

To add a bench, add a row to BENCHES; to add a figure, add it to FIGURES.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from typing import Callable

from . import figures as f
from .data import Record, load_dat, load_par, need, read_pairs
from .errors import MeasureError

PAIRS_FILE = "junctions.txt"


@dataclass(frozen=True)
class Bench:
    kind: str
    figures: tuple[str, ...]


BENCHES: dict[str, Bench] = {
    "fast": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "control_current_ua",
                             "gate_edges", "gate_edges_min", "lateness_ns", "input_peak_v")),
    "core_fast": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "control_current_ua", "gate_edges", "gate_edges_min", "lateness_ns", "input_peak_v")),
    "slow": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "input_peak_v")),
    "slow_fast_mode": Bench("steady", ("pce_pct", "reverse_charge_pct", "gate_edges",
                                       "gate_edges_min", "input_peak_v")),
    "overdrive": Bench("steady", ("vout_max_v", "forward_bias_v", "input_peak_v")),
    "startup_fast": Bench("startup", ("settle_us", "forward_bias_v", "handover_v")),
    "startup_slow": Bench("startup", ("settle_us", "forward_bias_v", "handover_v")),
}


class Run:
    """The files of one bench run, loaded and checked on first use."""

    def __init__(self, bench: str, folder: Path) -> None:
        self.bench = bench
        self.folder = folder

    @cached_property
    def par(self):
        return load_par(self.folder / f"{self.bench}.par")

    @cached_property
    def period(self) -> float:
        return need(self.par, "period")

    @cached_property
    def target_peak(self) -> float:
        return need(self.par, "target_peak")

    @cached_property
    def rec(self) -> Record:
        return load_dat(self.folder / f"{self.bench}.dat")

    @cached_property
    def win(self) -> f.Window:
        return f.steady_window(self.rec, self.period, self.par.get("tstop"))

    @cached_property
    def peak(self) -> float:
        return f.input_peak(self.rec, self.win)

    @cached_property
    def gate_range(self) -> tuple[float, float]:
        return f.gate_edge_range(self.rec, self.win)

    @cached_property
    def pairs(self) -> list[tuple[str, str]]:
        return read_pairs(self.folder / PAIRS_FILE)

    def check_steady(self) -> None:
        try:
            f.check_level(self.peak, self.target_peak)
        except MeasureError as exc:
            raise MeasureError(f"{self.rec.source}: {exc}") from None

    def check_calibration(self) -> None:
        cal = load_dat(self.folder / f"{self.bench}_cal.dat")
        win = f.steady_window(cal, self.period, self.par.get("cal_tstop"))
        try:
            f.check_level(f.input_peak(cal, win), self.target_peak)
        except MeasureError as exc:
            raise MeasureError(f"{cal.source}: {exc}") from None
        f.check_span(self.rec, self.period, self.par.get("tstop"), f.NCYC)


CHECKS: dict[str, Callable[[Run], None]] = {
    "steady": Run.check_steady,
    "startup": Run.check_calibration,
}

FIGURES: dict[str, Callable[[Run], float]] = {
    "pce_pct": lambda r: f.pce_pct(r.rec, r.win),
    "vout_ratio": lambda r: f.vout_ratio(r.rec, r.win),
    "reverse_charge_pct": lambda r: f.reverse_charge_pct(r.rec, r.win),
    "control_current_ua": lambda r: f.control_current_ua(r.rec, r.win),
    "gate_edges": lambda r: r.gate_range[0],
    "gate_edges_min": lambda r: r.gate_range[1],
    "lateness_ns": lambda r: f.lateness_ns(r.rec, r.win),
    "input_peak_v": lambda r: r.peak,
    "vout_max_v": lambda r: f.vout_max_v(r.rec),
    "forward_bias_v": lambda r: f.forward_bias_v(r.rec, r.pairs),
    "settle_us": lambda r: f.settle_us(r.rec, r.period, need(r.par, "final_vout"),
                                       r.par.get("tstop")),
    "handover_v": lambda r: f.handover_v(r.rec),
}


def measure_bench(bench: str, folder: str | Path = ".") -> dict[str, float]:
    """All figures of ``bench`` from its files in ``folder``, in table order.

    Raises MeasureError before returning anything if any check or figure fails.
    """
    spec = BENCHES.get(bench)
    if spec is None:
        raise MeasureError(f"unknown bench {bench!r}; known: {', '.join(BENCHES)}")
    run = Run(bench, Path(folder))
    CHECKS[spec.kind](run)
    out: dict[str, float] = {}
    for name in spec.figures:
        value = float(FIGURES[name](run))
        if not math.isfinite(value):
            raise MeasureError(f"{bench}: figure {name} is not finite ({value!r})")
        out[name] = value
    return out
