"""Per-cycle figures: reverse charge, gate edges, switch lateness, control current."""

import numpy as np
import pytest

import make_cases
from conftest import rec_of
from measure import (
    MeasureError,
    control_current_ua,
    gate_edge_range,
    gate_edges,
    lateness_ns,
    reverse_charge_pct,
    steady_window,
)
from measure.figures import switch_lateness
from measure.wave import signed_parts

TOTAL = make_cases.TOTAL
FIRST, LAST = TOTAL - 20, TOTAL - 1  # periods of the first and last window cycles


def window_of(case):
    rec = rec_of(case)
    return rec, steady_window(rec, case.par["period"], case.par["tstop"])


def reverse_profile(worst_at, worst=2.5, other=0.8, outside=None):
    pct = np.full(TOTAL, other)
    pct[worst_at] = worst
    if outside is not None:
        pct[outside] = 9.0  # larger, but before the window
    return pct


@pytest.mark.parametrize("worst_at", [FIRST, LAST, FIRST + 7])
def test_reverse_charge_finds_worst_cycle(worst_at):
    case = make_cases.fast_case(reverse_pct=reverse_profile(worst_at, outside=FIRST - 3))
    rec, win = window_of(case)
    assert reverse_charge_pct(rec, win) == pytest.approx(2.5, rel=0.01)


def test_reverse_charge_is_largest_not_mean():
    pct = np.linspace(0.5, 2.0, TOTAL)
    case = make_cases.fast_case(reverse_pct=pct)
    rec, win = window_of(case)
    assert reverse_charge_pct(rec, win) == pytest.approx(pct[LAST], rel=0.01)
    pct = pct[::-1].copy()
    case = make_cases.fast_case(reverse_pct=pct)
    rec, win = window_of(case)
    assert reverse_charge_pct(rec, win) == pytest.approx(pct[FIRST], rel=0.01)


def test_reverse_charge_without_forward_charge_raises():
    case = make_cases.fast_case()
    case.columns["icore"] = -np.abs(case.columns["icore"])
    rec, win = window_of(case)
    with pytest.raises(MeasureError, match="no forward charge"):
        reverse_charge_pct(rec, win)


def test_signed_parts_exact_on_straight_lines():
    # a line from -1 to 3 over 4 s: negative area 0.5, positive area 4.5
    pos, neg = signed_parts(np.array([0.0, 4.0]), np.array([-1.0, 3.0]))
    assert pos == pytest.approx(4.5) and neg == pytest.approx(0.5)
    pos, neg = signed_parts(np.array([0.0, 1.0, 2.0]), np.array([2.0, 2.0, -2.0]))
    assert pos == pytest.approx(2.5) and neg == pytest.approx(0.5)


def test_control_current():
    case = make_cases.fast_case()
    rec, win = window_of(case)
    assert control_current_ua(rec, win) == pytest.approx(50.0, rel=1e-3)


def test_gate_edges_working_switches():
    case = make_cases.fast_case()
    rec, win = window_of(case)
    assert gate_edges(rec, win, "gatep") == 2.0
    assert gate_edge_range(rec, win) == (2.0, 2.0)


@pytest.mark.parametrize("stuck", ["gatep", "gaten"])
def test_stuck_gate(stuck):
    case = make_cases.fast_case()
    case.columns[stuck] = case.columns["vout"].copy()
    rec, win = window_of(case)
    assert gate_edge_range(rec, win) == (2.0, 0.0)
    # A switch that never opens counts as half a period late
    assert lateness_ns(rec, win) == pytest.approx(0.5e9 * case.par["period"])


def test_glitching_gate_counts_extra_edges():
    case = make_cases.fast_case()
    t, T = case.columns["time"], case.par["period"]
    u = (t / T) % 1.0
    g = case.columns["gaten"].copy()
    g[(u > 0.7) & (u < 0.71)] = 3.2  # a pulse while the switch should be on
    case.columns["gaten"] = g
    rec, win = window_of(case)
    assert gate_edges(rec, win, "gaten") == 4.0
    assert gate_edge_range(rec, win) == (4.0, 2.0)


def late_profile(base, worst, at):
    x = np.full(TOTAL, base)
    x[at] = worst
    return x


@pytest.mark.parametrize("at", [FIRST, LAST])
@pytest.mark.parametrize("late_side", ["p", "n"])
def test_lateness_late_and_early_switch(at, late_side):
    """One switch opens late (worst cycle first or last), the other early."""
    late = late_profile(1.0e-9, 2.5e-9, at)
    early = np.full(TOTAL, -1.5e-9)
    late[FIRST - 2] = 3.2e-9  # later still, but before the window
    if late_side == "p":
        kw = {"late_p": late, "late_n": early}
    else:
        kw = {"late_p": early, "late_n": late}
    case = make_cases.fast_case(**kw)
    rec, win = window_of(case)
    assert lateness_ns(rec, win) == pytest.approx(2.5, abs=0.01)
    cur, gate = ("isn", "gaten") if late_side == "p" else ("isp", "gatep")
    each = switch_lateness(rec, win, cur, gate)
    assert len(each) == 20
    np.testing.assert_allclose(each, -1.5e-9, atol=1e-11)


def test_lateness_both_early_is_negative():
    case = make_cases.fast_case(late_p=np.full(TOTAL, -1.0e-9), late_n=np.full(TOTAL, -2.0e-9))
    rec, win = window_of(case)
    assert lateness_ns(rec, win) == pytest.approx(-1.0, abs=0.01)


def test_lateness_uniform_equals_non_uniform():
    kw = {"late_p": late_profile(0.5e-9, 1.7e-9, FIRST + 3), "late_n": np.full(TOTAL, -0.4e-9)}
    a = make_cases.fast_case(uniform=True, **kw)
    b = make_cases.fast_case(uniform=False, **kw)
    ra, wa = window_of(a)
    rb, wb = window_of(b)
    assert lateness_ns(ra, wa) == pytest.approx(lateness_ns(rb, wb), abs=0.01)
    assert lateness_ns(ra, wa) == pytest.approx(1.7, abs=0.01)


def test_lateness_without_current_raises():
    case = make_cases.fast_case()
    case.columns["isn"] = np.zeros_like(case.columns["isn"])
    rec, win = window_of(case)
    with pytest.raises(MeasureError, match="isn never flows forward"):
        lateness_ns(rec, win)


def test_lateness_missing_column_raises():
    case = make_cases.fast_case()
    del case.columns["isp"]
    rec, win = window_of(case)
    with pytest.raises(MeasureError, match="'isp' is absent"):
        lateness_ns(rec, win)
