"""Which figures each bench prints, and how a bench's files are checked.

A bench BENCH writes, in its run folder, ``BENCH.dat`` and ``BENCH.par``.

* ``steady`` benches: the window of ``BENCH.dat`` must be settled and its
  input peak within LEVEL_TOL of ``target_peak``.
* ``startup`` benches: ``BENCH_cal.dat`` (the calibration run) must be
  settled with its input peak within LEVEL_TOL of ``target_peak``;
  ``BENCH.dat`` is the start-up from 0 V.
* ``change`` benches: SLOW rises at ``t_change``. VOUT must be settled, with
  its input peak within LEVEL_TOL of ``target_peak``, over the NCYC cycles
  before the change, and settled again at the end of ``BENCH.dat``, with the
  window and its reference after the change. SLOW must be low before the
  change and high over both spans at the end.

Keys of ``BENCH.par``: ``period`` and ``target_peak`` (always needed),
``final_vout`` (start-up), ``t_change`` (change), ``tstop`` (checked against
the last sample of ``BENCH.dat`` when given), ``cal_tstop`` (the same for
``BENCH_cal.dat``).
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
SLOW_LOW = 0.3  # V, fast mode
SLOW_HIGH = 1.5  # V, slow mode


@dataclass(frozen=True)
class Bench:
    kind: str
    figures: tuple[str, ...]


BENCHES: dict[str, Bench] = {
    "fast": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "control_current_ua",
                             "gate_edges", "gate_edges_min", "lateness_ns", "input_peak_v")),
    "slow": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "gate_edges",
                             "gate_edges_min", "input_peak_v")),
    "core_fast": Bench("steady", ("pce_pct", "vout_ratio", "reverse_charge_pct", "control_current_ua",
                                  "gate_edges", "gate_edges_min", "lateness_ns", "input_peak_v")),
    "slow_fast_mode": Bench("steady", ("pce_pct", "reverse_charge_pct", "gate_edges",
                                       "gate_edges_min", "input_peak_v")),
    "overdrive": Bench("steady", ("vout_max_v", "forward_bias_v", "input_peak_v")),
    "startup_fast": Bench("startup", ("settle_us", "forward_bias_v", "handover_v")),
    "startup_slow": Bench("startup", ("settle_us", "forward_bias_v", "handover_v")),
    "slow_change": Bench("change", ("vout_dip_ratio", "gate_edges", "gate_edges_min")),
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
    def change_time(self) -> float:
        return need(self.par, "t_change")

    @cached_property
    def before(self) -> f.Window:
        return f.settled_window(self.rec, self.period, self.change_time, "before the change")

    @cached_property
    def pairs(self) -> list[tuple[str, str]]:
        return read_pairs(self.folder / PAIRS_FILE)

    def check_steady(self) -> None:
        peak = self.peak
        try:
            f.check_level(peak, self.target_peak)
        except MeasureError as exc:
            raise MeasureError(f"{self.rec.source}: {exc}") from None

    def check_calibration(self) -> None:
        cal = load_dat(self.folder / f"{self.bench}_cal.dat")
        win = f.steady_window(cal, self.period, self.par.get("cal_tstop"))
        peak = f.input_peak(cal, win)
        try:
            f.check_level(peak, self.target_peak)
        except MeasureError as exc:
            raise MeasureError(f"{cal.source}: {exc}") from None
        f.check_span(self.rec, self.period, self.par.get("tstop"), f.NCYC)

    def check_change(self) -> None:
        rec, period, t_change = self.rec, self.period, self.change_time
        f.check_span(rec, period, self.par.get("tstop"), 4 * f.NCYC)
        if not rec.time[0] < t_change < rec.time[-1]:
            raise MeasureError(f"{rec.source}: t_change {t_change:.6g} s is outside the record")
        f.check_pin(rec, "slow", float(rec.time[0]), t_change, low=SLOW_LOW)
        peak = f.input_peak(rec, self.before)
        try:
            f.check_level(peak, self.target_peak)
        except MeasureError as exc:
            raise MeasureError(f"{rec.source}: before the change: {exc}") from None
        t_end = float(rec.time[-1])
        if t_end - 2 * f.NCYC * period < t_change - f.SPAN_RTOL * period:
            raise MeasureError(
                f"{rec.source}: the record ends {(t_end - t_change) / period:.1f} periods "
                f"after the change, and the settled window needs {2 * f.NCYC}"
            )
        win = self.win
        f.check_pin(rec, "slow", win.t0 - f.NCYC * period, win.t1, high=SLOW_HIGH)


CHECKS: dict[str, Callable[[Run], None]] = {
    "steady": Run.check_steady,
    "startup": Run.check_calibration,
    "change": Run.check_change,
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
    "vout_dip_ratio": lambda r: f.vout_dip_ratio(r.rec, r.before, r.change_time),
}


CURRENTS: dict[str, tuple[str, ...]] = {
    "pce_pct": ("irfp", "irfn", "iload"),
    "reverse_charge_pct": ("icore",),
    "control_current_ua": ("iddc",),
    "lateness_ns": ("isp", "isn"),
}


def currents_of(figures) -> list[str]:
    """The current columns that ``figures`` read, each once, in figure order."""
    return list(dict.fromkeys(c for name in figures for c in CURRENTS.get(name, ())))


def junction_lines(run: Run, count: int = 3) -> list[str]:
    """The worst junctions of a run, one line each, never in the form ``name = number``."""
    return [
        f"worst junction {k}: {j.anode} over {j.cathode} by {j.excess:.4f} V "
        f"at {1e6 * j.time:.4f} us"
        for k, j in enumerate(f.worst_junctions(run.rec, run.pairs, count), start=1)
    ]


def measure_bench(bench: str, folder: str | Path = ".",
                  notes: list[str] | None = None) -> dict[str, float]:
    """All figures of ``bench`` from its files in ``folder``, in table order.

    A bench with a forward-bias figure adds its worst junctions to ``notes``
    when they can be found, before any check, so that a failed run names them
    too.

    Raises MeasureError before returning anything if any check or figure fails,
    or if a current that a figure reads rings (``figures.check_ringing``).
    """
    spec = BENCHES.get(bench)
    if spec is None:
        raise MeasureError(f"unknown bench {bench!r}; known: {', '.join(BENCHES)}")
    run = Run(bench, Path(folder))
    if notes is not None and "forward_bias_v" in spec.figures:
        try:
            notes.extend(junction_lines(run))
        except MeasureError:
            pass  # the forward_bias_v figure raises the same error below
    currents = currents_of(spec.figures)
    if currents:
        f.check_ringing(run.rec, currents)
    CHECKS[spec.kind](run)
    out: dict[str, float] = {}
    for name in spec.figures:
        value = float(FIGURES[name](run))
        if not math.isfinite(value):
            raise MeasureError(f"{bench}: figure {name} is not finite ({value!r})")
        out[name] = value
    return out
