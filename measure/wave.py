"""Operations on sampled waveforms with non-uniform time steps.

A waveform is taken as the straight-line interpolant of its samples, as
ngspice itself interpolates. Integrals over a window include the exact window
limits (interpolated), so no result depends on where the samples fall.
"""

from __future__ import annotations

import numpy as np


def segment(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples of the interpolant of ``y`` on ``[t0, t1]``, limits included.

    Requires ``t[0] <= t0 < t1 <= t[-1]``.
    """
    i0 = int(np.searchsorted(t, t0, side="right"))
    i1 = int(np.searchsorted(t, t1, side="left"))
    tt = np.concatenate(([t0], t[i0:i1], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[i0:i1], [np.interp(t1, t, y)]))
    return tt, yy


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of ``y`` over ``[t0, t1]``."""
    tt, yy = segment(t, y, t0, t1)
    return float(np.trapezoid(yy, tt))


def average(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of ``y`` over ``[t0, t1]``."""
    return integral(t, y, t0, t1) / (t1 - t0)


def signed_parts(tt: np.ndarray, yy: np.ndarray) -> tuple[float, float]:
    """Integrals of the positive part and of the negative part (as a positive number).

    Exact for the straight-line interpolant: a step whose ends differ in sign
    is split at its zero.
    """
    ya, yb = yy[:-1], yy[1:]
    dt = np.diff(tt)
    pa, pb = np.maximum(ya, 0.0), np.maximum(yb, 0.0)
    na, nb = np.maximum(-ya, 0.0), np.maximum(-yb, 0.0)
    same = ya * yb >= 0.0
    span = np.where(same, 1.0, np.abs(ya) + np.abs(yb))
    pos = np.where(same, 0.5 * dt * (pa + pb), 0.5 * dt * (pa * pa + pb * pb) / span)
    neg = np.where(same, 0.5 * dt * (na + nb), 0.5 * dt * (na * na + nb * nb) / span)
    return float(pos.sum()), float(neg.sum())


def crossings(t: np.ndarray, y: np.ndarray, direction: str) -> np.ndarray:
    """Times where ``y`` crosses zero, interpolated.

    ``direction`` is ``"up"`` (from ``<= 0`` to ``> 0``), ``"down"`` (from
    ``> 0`` to ``<= 0``) or ``"both"``.
    """
    above = y > 0.0
    change = np.diff(above.astype(np.int8))
    if direction == "up":
        idx = np.flatnonzero(change == 1)
    elif direction == "down":
        idx = np.flatnonzero(change == -1)
    elif direction == "both":
        idx = np.flatnonzero(change != 0)
    else:
        raise ValueError(f"direction must be up, down or both, not {direction!r}")
    ya, yb = y[idx], y[idx + 1]
    ta, tb = t[idx], t[idx + 1]
    return ta + (0.0 - ya) * (tb - ta) / (yb - ya)


def positive_pulses(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Ends and peaks of the finished runs where ``y > 0``.

    Returns ``(t_end, peak)``: for each run of positive samples that is
    followed by a sample ``<= 0``, the interpolated time where it falls
    through zero and the largest sample of the run. A run still positive at
    the last sample has no end and is left out.
    """
    above = y > 0.0
    change = np.diff(above.astype(np.int8))
    starts = np.flatnonzero(change == 1) + 1
    if above[0]:
        starts = np.concatenate(([0], starts))
    ends = np.flatnonzero(change == -1)
    if ends.size == 0:
        return np.empty(0), np.empty(0)
    peaks = np.maximum.reduceat(y, starts)[: ends.size]
    ya, yb = y[ends], y[ends + 1]
    ta, tb = t[ends], t[ends + 1]
    t_end = ta + ya * (tb - ta) / (ya - yb)
    return t_end, peaks
