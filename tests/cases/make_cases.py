"""Synthetic bench records with known figures, for the measure tests.

Each ``*_case`` function returns a Case: the record columns, the .par keys
and the figures the waveforms were built to give. The tests build their
inputs with these functions (in a temporary folder); run as a script it
writes the same cases as bench run folders::

    python3 tests/cases/make_cases.py OUTDIR

Every waveform is analytic. Sample times are uniform or randomly
non-uniform (fixed seed), and always include the breakpoints that carry a
known answer (peaks, pulse ends, gate threshold crossings), so the expected
figures hold to the tolerance the tests use.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

F_FAST = 13.56e6
F_SLOW = 1.0e6
TARGET = 3.6
NCYC = 20
TOTAL = 2 * NCYC + 1  # periods in a steady record: the window, the reference and one more


@dataclass
class Case:
    columns: dict[str, np.ndarray]
    par: dict[str, float]
    expect: dict[str, float] = field(default_factory=dict)
    extra: dict[str, str] = field(default_factory=dict)  # file name -> text


def time_grid(t_end: float, period: float, per_period: int, uniform: bool,
              breaks=(), seed: int = 1) -> np.ndarray:
    """Sample times on ``[0, t_end]``, about ``per_period`` a period, breakpoints included."""
    n = max(2, int(round(t_end / period * per_period)))
    if uniform:
        t = np.linspace(0.0, t_end, n + 1)
    else:
        steps = np.random.default_rng(seed).uniform(0.15, 1.85, n)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        t *= t_end / t[-1]
    b = np.asarray([x for x in breaks if 0.0 <= x <= t_end], dtype=float)
    if b.size:
        tol = 1e-4 * period / per_period
        b = np.unique(b)
        b = b[np.concatenate(([True], np.diff(b) > tol))]
        idx = np.clip(np.searchsorted(b, t), 1, b.size - 1) if b.size > 1 else np.zeros(t.size, int)
        near = np.minimum(np.abs(t - b[idx]), np.abs(t - b[np.maximum(idx - 1, 0)]))
        t = np.union1d(t[near > tol], b)
    return t


def _cycle_breaks(period: float, periods: int, phases) -> list[float]:
    return [(n + u) * period for n in range(periods) for u in phases]


def sine_drive(t: np.ndarray, period: float, amplitude: float):
    """Differential drive: vrfp = A/2 sin, vrfn = -A/2 sin."""
    s = np.sin(2 * np.pi * t / period)
    return 0.5 * amplitude * s, -0.5 * amplitude * s


def resistor_case(uniform: bool = False, amplitude: float = TARGET, r_in: float = 1012.5,
                  vout: float = 3.2, r_load: float = 2000.0, phase: float = 0.3,
                  per_period: int = 200, freq: float = F_FAST) -> Case:
    """A sinusoid into a differential resistor, and a DC output into a resistor.

    Pin = A^2 / (2 r_in); Pout = vout^2 / r_load. The drive has a phase
    offset so that no sample or cycle limit lines up with the window.
    """
    T = 1.0 / freq
    t_end = TOTAL * T
    t = time_grid(t_end, T, per_period, uniform, seed=3)
    s = np.sin(2 * np.pi * t / T + phase)
    vrfp, vrfn = 0.5 * amplitude * s, -0.5 * amplitude * s
    irfp = (vrfp - vrfn) / r_in
    v = np.full_like(t, vout)
    cols = {"time": t, "vrfp": vrfp, "vrfn": vrfn, "irfp": irfp, "irfn": -irfp,
            "vout": v, "iload": v / r_load}
    p_in = amplitude ** 2 / (2 * r_in)
    p_out = vout ** 2 / r_load
    expect = {"p_in": p_in, "p_out": p_out, "pce_pct": 100 * p_out / p_in}
    return Case(cols, {"period": T, "target_peak": TARGET, "tstop": t_end}, expect)


def fast_case(uniform: bool = False, late_p=None, late_n=None, reverse_pct=None,
              amplitude: float = TARGET, freq: float = F_FAST, per_period: int = 400,
              vout_ramp: float = 0.0) -> Case:
    """A full fast-bench record with known figures.

    ``late_p``/``late_n``: lateness (s) of the RFP/RFN switch in each of the
    TOTAL periods; ``reverse_pct``: reverse charge share (%) in each period.
    Period n runs from n*T to (n+1)*T; the window holds periods 21..40.

    icore carries, in each half period, a forward sin^2 pulse over 0.45 of
    the half and a reverse sin^2 pulse over the last 0.05. Switch RFP
    conducts a half-sine from 0.05 T that falls through zero at 0.45 T; its
    gate falls at 0.03 T and rises through 0.5 * vout at 0.45 T + late. An
    early switch (late < 0) keeps the current of the body diode until
    0.45 T; a late one carries reverse current until its gate rises. Switch
    RFN does the same half a period later.
    """
    T = 1.0 / freq
    t_end = TOTAL * T
    late_p = np.full(TOTAL, 1.0e-9) if late_p is None else np.asarray(late_p, float)
    late_n = np.full(TOTAL, 1.0e-9) if late_n is None else np.asarray(late_n, float)
    reverse_pct = np.full(TOTAL, 1.0) if reverse_pct is None else np.asarray(reverse_pct, float)
    ramp = 0.01  # gate ramp width, in periods

    breaks = _cycle_breaks(T, TOTAL, (0.0, 0.05, 0.25, 0.45, 0.5, 0.55, 0.75, 0.95,
                                      0.03 - ramp / 2, 0.03, 0.03 + ramp / 2,
                                      0.53 - ramp / 2, 0.53, 0.53 + ramp / 2))
    for n in range(TOTAL):
        for base, late in ((0.45, late_p[n]), (0.95, late_n[n])):
            uo = base + late / T
            breaks += [(n + uo + d) * T for d in (-ramp / 2, 0.0, ramp / 2)]
    t = time_grid(t_end, T, per_period, uniform, breaks, seed=5)

    n_of = np.minimum((t / T).astype(int), TOTAL - 1)
    u = t / T - n_of
    vrfp, vrfn = sine_drive(t, T, amplitude)
    r_in = 1012.5
    irfp = (vrfp - vrfn) / r_in
    v_dc, ripple, r_load = 3.2, 0.01, 2000.0
    vout = v_dc + ripple * np.sin(4 * np.pi * t / T)
    if vout_ramp:
        vout = vout * (1.0 + vout_ramp * t / t_end)

    i_pos = 5e-3
    i_neg = reverse_pct[n_of] / 100.0 * (0.45 / 0.05) * i_pos
    w = np.where(u < 0.5, u, u - 0.5)
    icore = np.where(w < 0.45, i_pos * np.sin(np.pi * w / 0.45) ** 2,
                     -i_neg * np.sin(np.pi * (w - 0.45) / 0.05) ** 2)

    i_sw = 4e-3

    def switch(shift: float, late: np.ndarray):
        x = (u - shift) % 1.0
        uo = 0.45 + late[n_of] / T  # opening phase in this switch's frame
        on_end = np.maximum(0.45, uo)
        conducting = (x >= 0.05) & (x <= on_end)
        current = np.where(conducting, i_sw * np.sin(np.pi * (x - 0.05) / 0.4), 0.0)
        current[np.abs(current) < 1e-9 * i_sw] = 0.0  # exact zeros at the pulse limits
        down = np.clip((x - (0.03 - ramp / 2)) / ramp, 0.0, 1.0)
        up = np.clip((x - (uo - ramp / 2)) / ramp, 0.0, 1.0)
        profile = 1.0 - down + up
        return current, vout * profile

    isp, gatep = switch(0.0, late_p)
    isn, gaten = switch(0.5, late_n)
    iddc = 50e-6 + 5e-6 * np.sin(2 * np.pi * t / T)

    cols = {"time": t, "vrfp": vrfp, "vrfn": vrfn, "irfp": irfp, "irfn": -irfp,
            "vout": vout, "iload": vout / r_load, "icore": icore, "iddc": iddc,
            "gatep": gatep, "gaten": gaten, "isp": isp, "isn": isn}
    win = slice(TOTAL - NCYC, TOTAL)
    p_in = amplitude ** 2 / (2 * r_in)
    p_out = (v_dc ** 2 + ripple ** 2 / 2) / r_load
    expect = {
        "pce_pct": 100 * p_out / p_in,
        "vout_ratio": v_dc / amplitude,
        "reverse_charge_pct": float(np.max(reverse_pct[win])),
        "control_current_ua": 50.0,
        "gate_edges": 2.0,
        "gate_edges_min": 2.0,
        "lateness_ns": 1e9 * float(max(np.max(late_p[win]), np.max(late_n[win]))),
        "input_peak_v": amplitude,
    }
    return Case(cols, {"period": T, "target_peak": TARGET, "tstop": t_end}, expect)


def ringing_case(column: str = "icore", amplitude: float = 2.7e-3, flips: int | None = None,
                 uniform: bool = True) -> Case:
    """The fast case with trapezoidal ringing added to one current.

    The ringing alternates sign at every sample, as the core's VOUT ammeter
    showed under trapezoidal integration. It fills the last tenth of every
    half period, between conductions. With ``flips`` it is a single burst of
    that many sign changes instead, from 0.6 T of period NCYC, where the
    switch currents isp and isn are exactly zero.
    """
    case = fast_case(uniform=uniform)
    t = case.columns["time"]
    T = 1.0 / F_FAST
    if flips is None:
        where = np.flatnonzero((t / T) % 0.5 >= 0.45)
    else:
        first = int(np.searchsorted(t, (NCYC + 0.6) * T))
        where = np.arange(first, first + flips + 1)
    values = case.columns[column].copy()
    values[where] += amplitude * (-1.0) ** np.arange(where.size)
    case.columns[column] = values
    return case


CHANGE_AT = 56  # period where SLOW rises in a slow_change record
CHANGE_TOTAL = 106


def gate_wave(u: np.ndarray, level: np.ndarray, close: float, open_: float,
              ramp: float = 0.01) -> np.ndarray:
    """A switch gate at ``level`` that falls at phase ``close`` and rises at ``open_``."""
    down = np.clip((u - (close - ramp / 2)) / ramp, 0.0, 1.0)
    up = np.clip((u - (open_ - ramp / 2)) / ramp, 0.0, 1.0)
    return level * (1.0 - down + up)


def slow_change_case(dip: float = 0.2, v_before: float = 3.2, v_after: float = 3.15,
                     drift_before: float = 0.0, drift_after: float = 0.0,
                     slow_after: float = 1.78, slow_before: float = 0.0,
                     per_period: int = 120, uniform: bool = False,
                     change_at: int = CHANGE_AT) -> Case:
    """SLOW rises at ``change_at`` periods of a CHANGE_TOTAL period record at 1 MHz.

    vout carries a ripple at twice the carrier, which averages to zero over
    any whole period. From the change it falls by ``dip`` over one period,
    stays there for three, and rises to ``v_after`` over two, so the lowest
    one-period mean is exactly ``v_before - dip``. ``drift_before`` and
    ``drift_after`` add a ramp of that share of vout over the 40 periods up
    to the change and over the last 40. Each gate closes and opens once a
    period, RFN's half a period after RFP's.
    """
    T = 1.0 / F_SLOW
    t_change = change_at * T
    t_end = CHANGE_TOTAL * T
    shape = [t_change + k * T for k in (0, 1, 4, 6)]
    t = time_grid(t_end, T, per_period, uniform, _cycle_breaks(T, CHANGE_TOTAL, (0.25, 0.75))
                  + shape + [t_change + 5e-9], seed=17)
    level = np.interp(t, shape, [v_before, v_before - dip, v_before - dip, v_after])
    ramp_before = np.clip((t - (t_change - 40 * T)) / (40 * T), 0.0, 1.0) * (t <= t_change)
    ramp_after = np.clip((t - (t_end - 40 * T)) / (40 * T), 0.0, 1.0)
    level *= (1.0 + drift_before * ramp_before) * (1.0 + drift_after * ramp_after)
    vout = level + 0.1 * np.sin(4 * np.pi * t / T)
    u = (t / T) % 1.0
    slow = np.where(t < t_change, slow_before,
                    slow_before + (slow_after - slow_before) * np.clip((t - t_change) / 5e-9, 0, 1))
    vrfp, vrfn = sine_drive(t, T, TARGET)
    cols = {"time": t, "vrfp": vrfp, "vrfn": vrfn, "vout": vout, "slow": slow,
            "gatep": gate_wave(u, vout, 0.05, 0.45),
            "gaten": gate_wave((u + 0.5) % 1.0, vout, 0.05, 0.45)}
    expect = {"vout_dip_ratio": (v_before - dip) / v_before, "gate_edges": 2.0,
              "gate_edges_min": 2.0}
    par = {"period": T, "target_peak": TARGET, "tstop": t_end, "t_change": t_change}
    return Case(cols, par, expect)


def calibration_case(freq: float = F_FAST, amplitude: float = TARGET, vout: float = 3.25,
                     per_period: int = 64) -> Case:
    """A settled steady record with vrfp, vrfn and vout only."""
    T = 1.0 / freq
    t_end = TOTAL * T
    t = time_grid(t_end, T, per_period, False, _cycle_breaks(T, TOTAL, (0.25, 0.75)), seed=7)
    vrfp, vrfn = sine_drive(t, T, amplitude)
    v = vout + 0.005 * np.sin(4 * np.pi * t / T)
    return Case({"time": t, "vrfp": vrfp, "vrfn": vrfn, "vout": v},
                {"period": T, "target_peak": TARGET, "cal_tstop": t_end},
                {"input_peak_v": amplitude})


JUNCTION_TEXT = """\
# junction pairs ANODE CATHODE
vout xdut.xcore.wellp
rfp xdut.xcore.wellp
0 xdut.xcore.nd
"""


def startup_case(freq: float = F_FAST, final: float = 3.25, tau: float = 1.0e-6,
                 t_end: float = 8.0e-6, stall: float = 1.0, first_gate: str = "gatep",
                 per_period: int = 60) -> Case:
    """A start-up from 0 V: vout = stall * final * (1 - exp(-t / tau)).

    settle_us = tau * ln(10) when stall = 1. The first gate to be pulled low
    (``first_gate``) leaves vout by 2 V over a ramp of 20 ns starting at
    1.5 us, so vout - gate passes 1 V at 1.51 us; the other gate does so
    0.5 us later. Junction columns: xdut.xcore.wellp sits 0.05 V above vout
    except for a dip that forward-biases (vout, wellp) by 0.22 V at 3 us;
    rfp stays 0.1 V or more below vout; xdut.xcore.nd dips to -0.15 V at 5 us.
    """
    T = 1.0 / freq
    t_h, ramp = 1.5e-6, 20e-9
    t_cross = t_h + ramp / 2
    breaks = [t_h, t_cross, t_h + ramp, t_h + 0.5e-6, t_cross + 0.5e-6, t_h + 0.5e-6 + ramp,
              3.0e-6, 5.0e-6]
    t = time_grid(t_end, T, per_period, False, breaks, seed=11)
    vout = stall * final * (1.0 - np.exp(-t / tau))
    vrfp, vrfn = sine_drive(t, T, TARGET)

    def gate(start: float) -> np.ndarray:
        return vout - 2.0 * np.clip((t - start) / ramp, 0.0, 1.0)

    first, second = gate(t_h), gate(t_h + 0.5e-6)
    if first_gate == "gatep":
        gates = {"gatep": first, "gaten": second}
    else:
        gates = {"gatep": second, "gaten": first}
    wellp = vout + 0.05 - 0.27 * np.exp(-(((t - 3.0e-6) / 50e-9) ** 2))
    nd = 0.1 - 0.25 * np.exp(-(((t - 5.0e-6) / 50e-9) ** 2))
    rfp = vout - 0.2 + 0.1 * vrfp
    cols = {"time": t, "vrfp": vrfp, "vrfn": vrfn, "rfp": rfp, "vout": vout, **gates,
            "xdut.xcore.wellp": wellp, "xdut.xcore.nd": nd}
    expect = {
        "settle_us": 1e6 * tau * np.log(10.0),
        "forward_bias_v": 0.22,
        "handover_v": float(final * (1.0 - np.exp(-t_cross / tau))),
    }
    par = {"period": T, "target_peak": TARGET, "final_vout": final, "tstop": t_end}
    return Case(cols, par, expect, {"junctions.txt": JUNCTION_TEXT})


def overdrive_case(freq: float = F_FAST, amplitude: float = 5.0, clamp: float = 4.4) -> Case:
    """Overdrive: vout held at ``clamp`` with a 10 mV ripple, one junction pair set."""
    T = 1.0 / freq
    t_end = TOTAL * T
    t = time_grid(t_end, T, 64, False, _cycle_breaks(T, TOTAL, (0.125, 0.25, 0.75)), seed=13)
    vrfp, vrfn = sine_drive(t, T, amplitude)
    vout = clamp + 0.01 * np.sin(4 * np.pi * t / T)
    wellp = vout + 0.02 - 0.1 * np.sin(4 * np.pi * t / T) ** 2
    nd = 0.1 + 0.1 * np.sin(2 * np.pi * t / T)
    cols = {"time": t, "vrfp": vrfp, "vrfn": vrfn, "rfp": vrfp, "vout": vout,
            "xdut.xcore.wellp": wellp, "xdut.xcore.nd": nd}
    # vout - wellp = 0.1 sin^2(2 w t) - 0.02 peaks at 0.08 V at 0.125 T;
    # the other pairs stay below 0
    expect = {"vout_max_v": clamp + 0.01, "forward_bias_v": 0.08, "input_peak_v": amplitude}
    return Case(cols, {"period": T, "target_peak": amplitude, "tstop": t_end}, expect,
                {"junctions.txt": JUNCTION_TEXT})


def write_dat(path: Path, columns: dict[str, np.ndarray]) -> None:
    """Write columns as ngspice wrdata does: a name line, then %.9e rows."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], float) for n in names])
    head = "".join(f" {n:<16s}" for n in names)
    np.savetxt(path, data, fmt=" % .9e", delimiter=" ", header=head, comments="",
               encoding="ascii")


def write_par(path: Path, par: dict[str, float]) -> None:
    path.write_text("".join(f"{k} = {v:.9e}\n" for k, v in par.items()), encoding="ascii")


def write_case(folder: Path, bench: str, case: Case, cal: Case | None = None) -> Path:
    """Write a case as the run folder of ``bench``; returns the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    write_dat(folder / f"{bench}.dat", case.columns)
    par = dict(case.par)
    if cal is not None:
        write_dat(folder / f"{bench}_cal.dat", cal.columns)
        par.update({k: v for k, v in cal.par.items() if k not in par})
    write_par(folder / f"{bench}.par", par)
    for name, text in case.extra.items():
        (folder / name).write_text(text, encoding="ascii")
    return folder


def write_all(out: Path) -> list[Path]:
    """Write one run folder per bench under ``out``."""
    return [
        write_case(out / "fast", "fast", fast_case()),
        write_case(out / "core_fast", "core_fast", fast_case()),
        write_case(out / "slow", "slow", fast_case(freq=F_SLOW, per_period=200)),
        write_case(out / "slow_fast_mode", "slow_fast_mode", fast_case(freq=F_SLOW, per_period=200)),
        write_case(out / "overdrive", "overdrive", overdrive_case()),
        write_case(out / "startup_fast", "startup_fast", startup_case(), calibration_case()),
        write_case(out / "slow_change", "slow_change", slow_change_case()),
        write_case(out / "startup_slow", "startup_slow",
                   startup_case(freq=F_SLOW, tau=5e-6, t_end=60e-6),
                   calibration_case(freq=F_SLOW)),
    ]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_cases.py OUTDIR")
    for folder in write_all(Path(sys.argv[1])):
        print(folder)
