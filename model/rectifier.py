"""Steady-state model of the abarect rectifier at one corner and one input peak.

The coil's reactance is large against everything the rectifier shows it, so the
coil current is a sinusoid and the terminals are one capacitor (tuning plus the
rectifier's input) that the coil current charges. A switch closes a turn-on
delay after the terminal passes VOUT + Von, carries (v - VOUT) / (Rp + Rn), and
opens a turn-off delay after its own drop, i * Rp, has fallen to Voff. The 1 nF
and the load discharge VOUT between conductions, and the control current is
drawn from VOUT throughout. Half a period, from one peak of the coil current to
the next, repeats with the opposite sign.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq


class ModelError(Exception):
    """The model has no steady state for these parameters."""


@dataclass(frozen=True)
class Tank:
    """The benches' coil, tuning and load."""

    freq: float
    lcoil: float
    rload: float
    cload: float

    @property
    def omega(self) -> float:
        return 2 * math.pi * self.freq

    @property
    def cterm(self) -> float:
        """Tuning plus input capacitance, resonant with the coil."""
        return 1 / (self.omega**2 * self.lcoil)


@dataclass(frozen=True)
class Blocks:
    """Block-bench figures at one corner, in SI units."""

    rp: float  # PMOS switch resistance (pass_stage)
    rn: float  # NMOS switch resistance (pass_stage)
    qg: float  # PMOS gate charge over VOUT (pass_stage)
    von: float  # turn-on threshold above VOUT at 1 mV/ns (comparator)
    voff: float  # static turn-off threshold above VOUT (comparator)
    ton: float  # terminal crossing VDDC to switch gate at half swing (comparator)
    lateness: float  # drop crossing zero to switch gate at half swing (comparator)
    ramp_on: float  # comparator deck's terminal slope at turn-on, V/s
    ramp_off: float  # comparator deck's drop slope at turn-off, V/s
    idle: float  # both comparators and the bank at rest (comparator)
    closed: float  # one comparator's extra current while its switch is closed (comparator)
    qlogic: float  # charge per period beyond the two switch gates (comparator)


# DELAYS AND RESISTANCE


def turn_on_delay(b: Blocks) -> float:
    """Comparator trip at VOUT + Von to switch closed."""
    return b.ton - b.von / b.ramp_on


def turn_off_delay(b: Blocks) -> float:
    """Comparator trip at a drop of Voff to switch open."""
    return b.lateness + b.voff / b.ramp_off


def loop_resistance(b: Blocks) -> float:
    """PMOS to VOUT plus the NMOS that holds the other terminal at ground."""
    return b.rp + b.rn


# CONTROL CURRENT


def control_current(b: Blocks, freq: float, closed_share: float = 0.0) -> float:
    """Bias, the charge of two switch gates and the logic each period, and the
    closed-switch current for the share of time that a switch is closed."""
    return b.idle + freq * (2 * b.qg + b.qlogic) + b.closed * closed_share


# REVERSE CHARGE AND RIPPLE


def reverse_charge(slope: float, lateness: float) -> float:
    """Charge under a current ramp of `slope` (A/s) that runs `lateness` past zero."""
    if lateness <= 0:
        return 0.0
    return 0.5 * slope * lateness**2


def ripple(i_out: float, tank: Tank, closed_share: float = 0.0) -> float:
    """Peak-to-peak VOUT ripple of a full-wave rectifier into the 1 nF, which
    discharges while both switches are open."""
    return i_out * (1 - closed_share) / (2 * tank.freq * tank.cload)


# HALF CYCLE


@dataclass
class HalfCycle:
    """One half period, from a positive peak of the coil current to its negative peak."""

    t: np.ndarray  # time
    v: np.ndarray  # terminal difference
    vout: np.ndarray
    i: np.ndarray  # switch current into VOUT
    t_close: float | None
    t_zero: float | None
    t_open: float | None
    zero_slope: float  # |di/dt| at the current's zero, A/s
    q_forward: float  # charge into VOUT
    q_reverse: float  # charge back out of VOUT while the switch is late
    e_in: float  # energy into the terminals
    e_switch: float  # energy lost in the switches
    e_out: float  # energy into the load


def half_cycle(
    b: Blocks, tank: Tank, iamp: float, v0: float, vout0: float, points: int = 400
) -> HalfCycle:
    """Integrate the terminal and VOUT over half a period, i_coil = iamp * cos(w t)."""
    w, c, cl, rl = tank.omega, tank.cterm, tank.cload, tank.rload
    half = 0.5 / tank.freq
    r = loop_resistance(b)
    iq = control_current(b, tank.freq)

    def vout_free(t, t_from, v_from):
        """VOUT with the switches open: the load and the control current discharge the 1 nF."""
        return (v_from + iq * rl) * np.exp(-(t - t_from) / (rl * cl)) - iq * rl

    def v_free(t, t_from, v_from):
        """Terminal with the switches open: the coil current charges the terminal capacitance."""
        return v_from + iamp / (w * c) * (np.sin(w * t) - np.sin(w * t_from))

    # Turn-on trip
    def above_on(t):
        return v_free(t, 0.0, v0) - vout_free(t, 0.0, vout0) - b.von

    grid = np.linspace(0.0, half, points)
    gap = above_on(grid)
    rising = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if gap[0] >= 0:
        t_trip_on = 0.0
    elif len(rising) == 0:
        v = v_free(grid, 0.0, v0)
        vo = vout_free(grid, 0.0, vout0)
        e_out = _integral(grid, vo**2 / rl)
        return HalfCycle(grid, v, vo, np.zeros_like(grid), None, None, None, 0.0,
                         0.0, 0.0, 0.0, 0.0, e_out)
    else:
        k = rising[0]
        t_trip_on = brentq(above_on, grid[k], grid[k + 1], xtol=1e-15)
    t_close = min(t_trip_on + turn_on_delay(b), half)
    t_a = np.linspace(0.0, t_close, points)
    v_a = v_free(t_a, 0.0, v0)
    vo_a = vout_free(t_a, 0.0, vout0)

    # Conduction, until the switch opens
    # The charges and energies ride along as states, so that they keep the
    # solver's accuracy: i is a small difference of two large voltages.
    def rates(t, y):
        v, vout = y[0], y[1]
        i = (v - vout) / r
        return [
            (iamp * math.cos(w * t) - i) / c,
            (i - vout / rl - iq - b.closed) / cl,
            max(i, 0.0),
            max(-i, 0.0),
            v * i,
            i * i * r,
            vout * vout / rl,
        ]

    def drop_at_voff(t, y):
        return (y[0] - y[1]) / r * b.rp - b.voff

    drop_at_voff.terminal = True
    drop_at_voff.direction = -1

    def current_zero(t, y):
        return y[0] - y[1]

    current_zero.direction = -1
    y_close = [v_a[-1], vo_a[-1], 0.0, 0.0, 0.0, 0.0, 0.0]
    opts = dict(method="LSODA", rtol=1e-9, atol=1e-15, dense_output=True)
    on = solve_ivp(rates, (t_close, half), y_close, events=[drop_at_voff, current_zero], **opts)
    if on.t_events[0].size:
        t_trip_off = on.t_events[0][0]
    elif (y_close[0] - y_close[1]) / r * b.rp <= b.voff:
        t_trip_off = t_close
    else:
        raise ModelError("the switch drop never falls to Voff within the half cycle")
    t_open = min(t_trip_off + turn_off_delay(b), half)
    on = solve_ivp(rates, (t_close, t_open), y_close, events=[current_zero], **opts)
    t_b = np.linspace(t_close, t_open, points)
    y_b = on.sol(t_b)
    y_open = on.y[:, -1]
    y_b[:, -1] = y_open
    t_zero = on.t_events[0][0] if on.t_events[0].size else None
    zero_slope = 0.0
    if t_zero is not None:
        y_zero = on.sol(t_zero)
        dv, dvout = rates(t_zero, y_zero)[:2]
        zero_slope = -(dv - dvout) / r

    # Switches open again
    t_c = np.linspace(t_open, half, points)
    v_c = v_free(t_c, t_open, y_b[0][-1])
    vo_c = vout_free(t_c, t_open, y_b[1][-1])

    t = np.concatenate([t_a, t_b, t_c])
    v = np.concatenate([v_a, y_b[0], v_c])
    vo = np.concatenate([vo_a, y_b[1], vo_c])
    i = np.concatenate([np.zeros_like(t_a), (y_b[0] - y_b[1]) / r, np.zeros_like(t_c)])
    e_out = _integral(t_a, vo_a**2 / rl) + y_open[6] + _integral(t_c, vo_c**2 / rl)
    return HalfCycle(t, v, vo, i, t_close, t_zero, t_open, zero_slope,
                     y_open[2], y_open[3], y_open[4], y_open[5], e_out)


# STEADY STATE


@dataclass(frozen=True)
class OperatingPoint:
    vpeak: float  # terminal peak, the benches' {vdd}
    vout: float  # mean VOUT
    pce_pct: float
    p_in: float
    p_out: float
    reverse_charge_pct: float
    control_current: float
    conduction_deg: float  # switch closed, per half cycle
    ripple: float  # peak to peak
    iamp: float  # coil current amplitude


def _periodic(b: Blocks, tank: Tank, iamp: float) -> tuple[float, float]:
    """Start values (v0, vout0) of a half cycle that ends at (-v0, vout0).

    The terminal forgets its start within a conduction, so v0 follows from a
    few half cycles at a given VOUT; VOUT is then set by its charge balance.
    """
    swing = iamp / (tank.omega * tank.cterm)

    def settle(vout0):
        v0 = 0.0
        for _ in range(4):
            v0 = -half_cycle(b, tank, iamp, v0, vout0).v[-1]
        return v0

    def charge_balance(vout0):
        h = half_cycle(b, tank, iamp, settle(vout0), vout0)
        return h.vout[-1] - vout0

    if charge_balance(1e-3) <= 0:
        raise ModelError(f"coil current {iamp:.4g} A charges no VOUT")
    vout0 = brentq(charge_balance, 1e-3, 2 * swing, xtol=1e-7)
    return settle(vout0), vout0


def operating_point(b: Blocks, tank: Tank, vpeak: float) -> OperatingPoint:
    """Solve for the coil current that gives a terminal peak of `vpeak`, as the benches calibrate."""
    w, c = tank.omega, tank.cterm

    def peak_error(iamp):
        h = half_cycle(b, tank, iamp, *_periodic(b, tank, iamp))
        return float(np.max(np.abs(h.v))) - vpeak

    # The free swing of the terminals alone would reach iamp / (w c)
    low, high = 0.5 * vpeak * w * c, 3.0 * vpeak * w * c
    iamp = brentq(peak_error, low, high, xtol=1e-6 * high)
    h = half_cycle(b, tank, iamp, *_periodic(b, tank, iamp))

    span = h.t[-1] - h.t[0]
    p_in = h.e_in / span
    p_out = h.e_out / span
    q_forward, q_reverse = h.q_forward, h.q_reverse
    vout = _integral(h.t, h.vout) / span
    closed = (h.t_open - h.t_close) if h.t_close is not None else 0.0
    return OperatingPoint(
        vpeak=vpeak,
        vout=vout,
        pce_pct=100 * p_out / p_in,
        p_in=p_in,
        p_out=p_out,
        reverse_charge_pct=100 * q_reverse / q_forward,
        control_current=control_current(b, tank.freq, closed / span),
        conduction_deg=math.degrees(closed * tank.omega),
        ripple=float(np.ptp(h.vout)),
        iamp=iamp,
    )


def _integral(t: np.ndarray, y: np.ndarray) -> float:
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def ideal(b: Blocks) -> Blocks:
    """The same blocks with loss-free switches: no resistance, delay, threshold or current."""
    return replace(b, rp=1e-3, rn=1e-3, qg=0.0, von=0.0, voff=0.0, ton=0.0, lateness=0.0,
                   idle=0.0, closed=0.0, qlogic=0.0)
