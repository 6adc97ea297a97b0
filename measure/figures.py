"""Figures of the rectifier benches, computed from loaded records.

The steady-state figures use a window of the last NCYC whole carrier cycles,
ending at the last sample, which is accepted only when the record is long
enough, complete and settled (see ``steady_window``).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .data import Record
from .errors import MeasureError
from .wave import average, crossings, positive_pulses, segment, signed_parts

NCYC = 20
"""Carrier cycles in the measurement window (and in the settling reference)."""

SETTLE_TOL = 1e-3
"""Largest relative change of mean vout between the two last NCYC-cycle spans."""

LEVEL_TOL = 0.01
"""Largest relative error of the input peak against the target."""

FINAL_TOL = 0.01
"""Largest relative error of the final mean vout of a start-up against final_vout."""

TSTOP_RTOL = 1e-6
"""Relative tolerance of the last sample time against tstop (print rounding)."""

SPAN_RTOL = 1e-9
"""Relative tolerance of the record span against a whole number of periods."""

SETTLE_LEVEL = 0.9
"""Share of final_vout that ends the start-up time."""

HANDOVER_DROP = 1.0
"""vout minus a gate voltage (V) that marks a comparator pulling the gate low."""

SIGNIFICANT_PULSE = 0.1
"""Share of the largest switch current below which a positive pulse is not a conduction."""

RING_FLIPS = 10
"""Sign changes of a current at successive samples that mark integration ringing."""

RING_FLOOR = 1e-4
"""Share of a current's largest magnitude below which a sample is taken as zero."""


@dataclass(frozen=True)
class Window:
    """The measurement window ``[t0, t1]`` of ``ncyc`` cycles of ``period``."""

    t0: float
    t1: float
    period: float
    ncyc: int = NCYC

    def edges(self) -> np.ndarray:
        """Cycle limits, ``ncyc + 1`` values from ``t0`` to exactly ``t1``."""
        return self.t1 - self.period * np.arange(self.ncyc, -1, -1, dtype=float)

    def cycles(self):
        """``(c0, c1)`` limits of each cycle, oldest first."""
        e = self.edges()
        return list(zip(e[:-1], e[1:]))


def check_span(rec: Record, period: float, tstop: float | None, min_periods: int) -> None:
    """Raise if the record is truncated or shorter than ``min_periods`` periods."""
    if not period > 0:
        raise MeasureError(f"{rec.source}: period must be positive, got {period!r}")
    last = float(rec.time[-1])
    if tstop is not None and last < tstop * (1.0 - TSTOP_RTOL):
        raise MeasureError(
            f"{rec.source}: record ends at {last:.6g} s, short of tstop {tstop:.6g} s "
            "(truncated run)"
        )
    span = last - float(rec.time[0])
    if span < min_periods * period * (1.0 - SPAN_RTOL):
        raise MeasureError(
            f"{rec.source}: record spans {span / period:.3f} periods, needs {min_periods}"
        )


def longest_alternation(values: np.ndarray, floor: float = 0.0) -> tuple[int, int]:
    """Longest run of sign changes between successive samples, and its first sample.

    A sample within ``floor`` of zero has no sign, so it ends a run.
    """
    sign = np.where(values > floor, 1, np.where(values < -floor, -1, 0))
    flip = np.concatenate(([False], sign[:-1] * sign[1:] < 0, [False])).astype(np.int8)
    starts = np.flatnonzero(np.diff(flip) == 1)
    ends = np.flatnonzero(np.diff(flip) == -1)
    if starts.size == 0:
        return 0, 0
    k = int(np.argmax(ends - starts))
    return int(ends[k] - starts[k]), int(starts[k])


def check_ringing(rec: Record, currents) -> None:
    """Raise if a current alternates sign over RING_FLIPS successive samples.

    A real current (sines, switch pulses) needs several samples to change
    sign twice. Trapezoidal integration leaves a current that flips sign at
    every time point between conductions (design review V1), and no figure
    may be read from it.
    """
    for name in currents:
        values = rec.col(name)
        floor = RING_FLOOR * float(np.max(np.abs(values)))
        flips, first = longest_alternation(values, floor)
        if flips >= RING_FLIPS:
            raise MeasureError(
                f"{rec.source}: {name} changes sign at {flips} successive samples from "
                f"{rec.time[first]:.6g} s (limit {RING_FLIPS - 1}): integration ringing, "
                "so no figure is read from this record"
            )


def _mean_between(rec: Record, name: str, t0: float, t1: float) -> float:
    t = rec.time
    return average(t, rec.col(name), max(t0, float(t[0])), t1)


def settled_window(rec: Record, period: float, t1: float, when: str = "") -> Window:
    """The NCYC cycles that end at ``t1``, checked for settling.

    The mean of vout over the NCYC cycles before the window must differ from
    the mean over the window by less than SETTLE_TOL of the window mean.
    ``when`` names the window in the error (for example "before the change").
    """
    t0 = t1 - NCYC * period
    if t0 - NCYC * period < float(rec.time[0]) - SPAN_RTOL * period:
        raise MeasureError(
            f"{rec.source}: {2 * NCYC} periods of record are needed"
            f"{' ' + when if when else ''} (up to {t1:.6g} s), and it starts at "
            f"{rec.time[0]:.6g} s"
        )
    m_win = _mean_between(rec, "vout", t0, t1)
    m_pre = _mean_between(rec, "vout", t0 - NCYC * period, t0)
    if not abs(m_pre - m_win) < SETTLE_TOL * abs(m_win):
        raise MeasureError(
            f"{rec.source}: vout not settled{' ' + when if when else ''}: mean {m_pre:.6g} V "
            f"over the {NCYC} cycles before the window, {m_win:.6g} V over the window "
            f"(limit {SETTLE_TOL:.1%} of the window mean)"
        )
    return Window(t0, t1, period)


def steady_window(rec: Record, period: float, tstop: float | None = None) -> Window:
    """The last NCYC cycles, checked for length, truncation and settling.

    The record must span 2 * NCYC periods and reach ``tstop`` when given, and
    its last NCYC cycles must be settled (``settled_window``).
    """
    check_span(rec, period, tstop, 2 * NCYC)
    return settled_window(rec, period, float(rec.time[-1]))


def input_peak(rec: Record, win: Window) -> float:
    """Mean over the window cycles of each cycle's largest |vrfp - vrfn|."""
    t = rec.time
    diff = np.abs(rec.col("vrfp") - rec.col("vrfn"))
    peaks = [segment(t, diff, c0, c1)[1].max() for c0, c1 in win.cycles()]
    return float(np.mean(peaks))


def check_level(measured: float, target: float, tol: float = LEVEL_TOL) -> None:
    """Raise when ``|measured / target - 1| > tol``."""
    if not target > 0:
        raise MeasureError(f"target level must be positive, got {target!r}")
    error = measured / target - 1.0
    if not abs(error) <= tol:
        raise MeasureError(
            f"input peak {measured:.6g} V is {error:+.2%} off the target {target:.6g} V "
            f"(limit {tol:.0%})"
        )


def input_power(rec: Record, win: Window) -> float:
    """Window average of vrfp*irfp + vrfn*irfn (W)."""
    p = rec.col("vrfp") * rec.col("irfp") + rec.col("vrfn") * rec.col("irfn")
    return average(rec.time, p, win.t0, win.t1)


def output_power(rec: Record, win: Window) -> float:
    """Window average of vout*iload (W)."""
    return average(rec.time, rec.col("vout") * rec.col("iload"), win.t0, win.t1)


def pce_pct(rec: Record, win: Window) -> float:
    """100 * output power / input power; a non-positive input power raises."""
    p_in = input_power(rec, win)
    if not p_in > 0:
        raise MeasureError(
            f"{rec.source}: input power {p_in:.6g} W is not positive "
            "(irfp/irfn must flow from the tank into the terminals)"
        )
    return 100.0 * output_power(rec, win) / p_in


def vout_ratio(rec: Record, win: Window) -> float:
    """Window average of vout over the input peak."""
    return _mean_between(rec, "vout", win.t0, win.t1) / input_peak(rec, win)


def reverse_charge_pct(rec: Record, win: Window) -> float:
    """Largest over the cycles of 100 * reverse charge / forward charge of icore."""
    t = rec.time
    icore = rec.col("icore")
    worst = -np.inf
    for k, (c0, c1) in enumerate(win.cycles()):
        forward, reverse = signed_parts(*segment(t, icore, c0, c1))
        if not forward > 0:
            raise MeasureError(
                f"{rec.source}: no forward charge in icore in window cycle {k + 1}"
            )
        worst = max(worst, 100.0 * reverse / forward)
    return float(worst)


def control_current_ua(rec: Record, win: Window) -> float:
    """Window average of iddc in uA."""
    return 1e6 * average(rec.time, rec.col("iddc"), win.t0, win.t1)


def gate_edges(rec: Record, win: Window, gate: str) -> float:
    """Crossings of 0.5 * mean(vout) by ``gate`` over the window, per cycle."""
    level = 0.5 * _mean_between(rec, "vout", win.t0, win.t1)
    tt, gg = segment(rec.time, rec.col(gate), win.t0, win.t1)
    return crossings(tt, gg - level, "both").size / win.ncyc


def gate_edge_range(rec: Record, win: Window, gates=("gatep", "gaten")) -> tuple[float, float]:
    """Largest and smallest gate_edges over the gate columns."""
    counts = [gate_edges(rec, win, g) for g in gates]
    return max(counts), min(counts)


def switch_lateness(rec: Record, win: Window, current: str, gate: str) -> list[float]:
    """Lateness (s) of each opening of one switch that ends a conduction in the window.

    A conduction is a run of positive ``current`` whose peak reaches
    SIGNIFICANT_PULSE of the largest current over the window; it ends where
    the current falls through zero. Its opening is the nearest upward
    crossing of ``gate`` through 0.5 * vout within half a period of that end.
    Conductions sharing one opening form one conduction that ends at the
    last of their ends. Lateness = opening time - end of conduction.

    Conductions ending in the window are judged. One that ends within the
    last half period, and whose gate has not yet opened by the last sample,
    is cut by the record end and left out. Any other conduction without an
    opening within half a period counts as half a period late, the most that
    this measure can resolve, so a switch stuck closed gives a large finite
    figure rather than none.
    """
    t = rec.time
    i = rec.col(current)
    v = rec.col("vout")
    g = rec.col(gate)
    half = 0.5 * win.period
    last = float(t[-1])

    i_max = segment(t, i, win.t0, win.t1)[1].max()
    if not i_max > 0:
        raise MeasureError(f"{rec.source}: {current} never flows forward in the window")
    openings = crossings(t, g - 0.5 * v, "up")
    t_end, peak = positive_pulses(t, i)
    chosen = (t_end >= win.t0) & (t_end <= win.t1) & (peak >= SIGNIFICANT_PULSE * i_max)

    latest_end: dict[int, float] = {}
    stuck = []
    for tz in t_end[chosen]:
        near = np.flatnonzero(np.abs(openings - tz) <= half)
        if near.size == 0:
            if tz + half <= last:
                stuck.append(half)
            continue
        k = int(near[np.argmin(np.abs(openings[near] - tz))])
        latest_end[k] = max(latest_end.get(k, -np.inf), float(tz))
    late = [float(openings[k]) - tz for k, tz in sorted(latest_end.items())] + stuck
    if not late:
        raise MeasureError(f"{rec.source}: no {current} conduction ends in the window")
    return late


def lateness_ns(
    rec: Record, win: Window, switches=(("isp", "gatep"), ("isn", "gaten"))
) -> float:
    """Largest switch lateness over all cycles and both switches, in ns."""
    late = []
    for current, gate in switches:
        late.extend(switch_lateness(rec, win, current, gate))
    return 1e9 * max(late)


def settle_us(rec: Record, period: float, final_vout: float, tstop: float | None = None) -> float:
    """First time (us) vout reaches SETTLE_LEVEL * final_vout.

    The mean of vout over the last NCYC cycles must lie within FINAL_TOL of
    ``final_vout``, so a start-up that stalls anywhere else fails.
    """
    if not final_vout > 0:
        raise MeasureError(f"{rec.source}: final_vout must be positive, got {final_vout!r}")
    check_span(rec, period, tstop, NCYC)
    t = rec.time
    vout = rec.col("vout")
    t1 = float(t[-1])
    final_mean = average(t, vout, t1 - NCYC * period, t1)
    error = final_mean / final_vout - 1.0
    if not abs(error) <= FINAL_TOL:
        raise MeasureError(
            f"{rec.source}: start-up did not reach final_vout: mean vout {final_mean:.6g} V "
            f"over the last {NCYC} cycles is {error:+.2%} off {final_vout:.6g} V "
            f"(limit {FINAL_TOL:.0%})"
        )
    level = SETTLE_LEVEL * final_vout
    if vout[0] >= level:
        return 1e6 * float(t[0])
    times = crossings(t, vout - level, "up")
    if times.size == 0:
        raise MeasureError(f"{rec.source}: vout never reaches {level:.6g} V")
    return 1e6 * float(times[0])


def handover_v(rec: Record, gates=("gatep", "gaten")) -> float:
    """vout at the first time vout - gate exceeds HANDOVER_DROP for any gate."""
    t = rec.time
    vout = rec.col("vout")
    first = np.inf
    for gate in gates:
        d = vout - rec.col(gate) - HANDOVER_DROP
        if d[0] > 0:
            first = min(first, float(t[0]))
            continue
        times = crossings(t, d, "up")
        if times.size:
            first = min(first, float(times[0]))
    if not np.isfinite(first):
        raise MeasureError(
            f"{rec.source}: no gate is ever pulled {HANDOVER_DROP:g} V below vout (no handover)"
        )
    return float(np.interp(first, t, vout))


@dataclass(frozen=True)
class Junction:
    """The worst moment of one junction pair: v(anode) - v(cathode) at ``time``."""

    anode: str
    cathode: str
    excess: float
    time: float


def worst_junctions(rec: Record, pairs: list[tuple[str, str]], count: int = 3) -> list[Junction]:
    """The ``count`` pairs with the largest forward bias over the whole record, worst first."""
    if not pairs:
        raise MeasureError(f"{rec.source}: no junction pairs to judge")
    found = []
    for anode, cathode in pairs:
        bias = rec.node(anode) - rec.node(cathode)
        k = int(np.argmax(bias))
        found.append(Junction(anode, cathode, float(bias[k]), float(rec.time[k])))
    found.sort(key=lambda j: j.excess, reverse=True)
    return found[:count]


def forward_bias_v(rec: Record, pairs: list[tuple[str, str]]) -> float:
    """Largest v(anode) - v(cathode) over the whole record and all pairs."""
    return worst_junctions(rec, pairs, 1)[0].excess


def vout_max_v(rec: Record) -> float:
    """Largest vout over the whole record."""
    return float(np.max(rec.col("vout")))


def running_mean(t: np.ndarray, y: np.ndarray, span: float, start: float) -> np.ndarray:
    """Means of ``y`` over ``[end - span, end]`` for every sample time ``end``
    from ``start + span`` on, exact for the straight-line interpolant."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(t) * (y[:-1] + y[1:]))))
    ends = np.flatnonzero(t >= start + span)
    begin = t[ends] - span
    k = np.searchsorted(t, begin, side="right") - 1
    y_begin = np.interp(begin, t, y)
    area_begin = area[k] + 0.5 * (begin - t[k]) * (y[k] + y_begin)
    return (area[ends] - area_begin) / span


def vout_dip_ratio(rec: Record, before: Window, t_change: float) -> float:
    """Lowest one-period mean of vout after ``t_change`` over its mean in ``before``.

    A period mean is taken because the ripple of a 1 MHz carrier on the 1 nF
    load is about a sixth of VOUT, and it would hide the dip of the level.
    """
    reference = _mean_between(rec, "vout", before.t0, before.t1)
    if not reference > 0:
        raise MeasureError(f"{rec.source}: vout before the change is {reference:.6g} V")
    means = running_mean(rec.time, rec.col("vout"), before.period, t_change)
    if means.size == 0:
        raise MeasureError(f"{rec.source}: no whole period of vout after the change")
    return float(np.min(means)) / reference


def check_pin(rec: Record, pin: str, t0: float, t1: float, low: float | None = None,
              high: float | None = None) -> None:
    """Raise unless ``pin`` stays below ``low`` or above ``high`` over ``[t0, t1]``."""
    values = segment(rec.time, rec.col(pin), t0, t1)[1]
    if low is not None and not values.max() < low:
        raise MeasureError(
            f"{rec.source}: {pin} reaches {values.max():.4g} V between {t0:.6g} s and "
            f"{t1:.6g} s, where it must stay below {low:g} V"
        )
    if high is not None and not values.min() > high:
        raise MeasureError(
            f"{rec.source}: {pin} falls to {values.min():.4g} V between {t0:.6g} s and "
            f"{t1:.6g} s, where it must stay above {high:g} V"
        )
