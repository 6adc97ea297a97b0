"""SLOW raised during a 1 MHz run: the dip of VOUT and the gate edges after it."""

import re

import numpy as np
import pytest

import make_cases
from conftest import ROOT, rec_of
from measure import MeasureError, measure_bench
from measure.figures import NCYC, Window, running_mean, vout_dip_ratio
from measure.wave import average

T = 1.0 / make_cases.F_SLOW
CHANGE = make_cases.CHANGE_AT * T


def measure(case, write):
    return measure_bench("slow_change", write("slow_change", case))


@pytest.mark.parametrize("uniform", [True, False])
def test_known_dip_and_edges(uniform, write):
    got = measure(make_cases.slow_change_case(uniform=uniform), write)
    assert got["vout_dip_ratio"] == pytest.approx(3.0 / 3.2, rel=1e-5)
    assert (got["gate_edges"], got["gate_edges_min"]) == (2.0, 2.0)


def test_record_of_a_uic_run_starts_after_zero(write):
    case = make_cases.slow_change_case()
    keep = case.columns["time"] >= 50e-12
    case.columns = {name: values[keep] for name, values in case.columns.items()}
    got = measure(case, write)
    assert got["vout_dip_ratio"] == pytest.approx(3.0 / 3.2, rel=1e-5)


def test_doubled_dip_is_caught(write):
    got = measure(make_cases.slow_change_case(dip=0.4), write)
    assert got["vout_dip_ratio"] == pytest.approx(2.8 / 3.2, rel=1e-5)


def test_no_dip_reads_the_level_after(write):
    got = measure(make_cases.slow_change_case(dip=0.0, v_after=3.3), write)
    assert got["vout_dip_ratio"] == pytest.approx(1.0, rel=1e-5)


def test_running_mean_is_exact_on_lines():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 6.0])
    means = running_mean(t, y, 1.0, 0.5)
    # windows ending at 2 and 4 s: [1, 2] averages 2, [3, 4] averages 5
    assert means.tolist() == pytest.approx([2.0, 5.0])
    rec = rec_of(make_cases.slow_change_case())
    t, v = rec.time, rec.col("vout")
    ends = t[t >= CHANGE + T]
    means = running_mean(t, v, T, CHANGE)
    for k in (0, 400, means.size - 1):
        assert means[k] == pytest.approx(average(t, v, ends[k] - T, ends[k]), rel=1e-12)


def test_dip_before_the_change_does_not_count():
    case = make_cases.slow_change_case(dip=0.0, v_after=3.2)
    t = case.columns["time"]
    case.columns["vout"] = np.where((t > 5 * T) & (t < 9 * T), 2.0, case.columns["vout"])
    rec = rec_of(case)
    before = Window(CHANGE - 20 * T, CHANGE, T)
    assert vout_dip_ratio(rec, before, CHANGE) == pytest.approx(1.0, rel=1e-5)


def add_glitch(case, gate, after):
    t = case.columns["time"]
    u = (t / T) % 1.0
    phase = 0.2 if gate == "gatep" else 0.7  # while the switch is closed
    where = (u > phase) & (u < phase + 0.06) & ((t > CHANGE) if after else (t < CHANGE))
    case.columns[gate] = np.where(where, case.columns["vout"], case.columns[gate])
    return case


@pytest.mark.parametrize("gate", ["gatep", "gaten"])
def test_chatter_after_the_change(gate, write):
    got = measure(add_glitch(make_cases.slow_change_case(), gate, after=True), write)
    assert (got["gate_edges"], got["gate_edges_min"]) == (4.0, 2.0)


def test_chatter_before_the_change_is_not_counted(write):
    got = measure(add_glitch(make_cases.slow_change_case(), "gatep", after=False), write)
    assert (got["gate_edges"], got["gate_edges_min"]) == (2.0, 2.0)


def test_missed_turn_on_after_the_change(write):
    case = make_cases.slow_change_case()
    t = case.columns["time"]
    case.columns["gaten"] = np.where(t > CHANGE, case.columns["vout"], case.columns["gaten"])
    got = measure(case, write)
    assert (got["gate_edges"], got["gate_edges_min"]) == (2.0, 0.0)


FAULTS = {
    "unsettled_before": (lambda: make_cases.slow_change_case(drift_before=0.02),
                         "not settled before the change"),
    "unsettled_after": (lambda: make_cases.slow_change_case(drift_after=0.02), "not settled"),
    "slow_never_rises": (lambda: make_cases.slow_change_case(slow_after=0.0), "must stay above"),
    "slow_high_before": (lambda: make_cases.slow_change_case(slow_before=1.8, slow_after=1.8),
                         "must stay below"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_misbehaving_run_fails(fault, write):
    make, reason = FAULTS[fault]
    with pytest.raises(MeasureError, match=reason):
        measure(make(), write)


def test_level_off_target_before_the_change_fails(write):
    case = make_cases.slow_change_case()
    case.par["target_peak"] = 3.6 * 1.03
    with pytest.raises(MeasureError, match="before the change: input peak"):
        measure(case, write)


def test_change_too_late_for_a_settled_window(write):
    case = make_cases.slow_change_case(change_at=71)
    with pytest.raises(MeasureError, match="ends 35.0 periods after the change"):
        measure(case, write)


def test_change_too_early_for_a_settled_level(write):
    case = make_cases.slow_change_case(change_at=30)
    with pytest.raises(MeasureError, match="40 periods of record are needed before the change"):
        measure(case, write)


@pytest.mark.parametrize("damage, reason", [
    ("no_t_change", "'t_change' is missing"),
    ("no_slow", "'slow' is absent"),
    ("truncated", "short of tstop"),
    ("garbled", "cannot parse"),
])
def test_broken_files_fail(damage, reason, write):
    case = make_cases.slow_change_case()
    if damage == "no_t_change":
        del case.par["t_change"]
    if damage == "no_slow":
        del case.columns["slow"]
    folder = write("slow_change", case)
    dat = folder / "slow_change.dat"
    if damage == "truncated":
        dat.write_text("".join(dat.read_text().splitlines(keepends=True)[:-40]))
    if damage == "garbled":
        lines = dat.read_text().splitlines(keepends=True)
        lines[900] = lines[900].replace("e", "x", 1)
        dat.write_text("".join(lines))
    with pytest.raises(MeasureError, match=reason):
        measure_bench("slow_change", folder)


def deck_periods(text, name):
    match = re.search(rf"^let {name} = (\d+)\*period$", text, re.M)
    assert match, name
    return int(match.group(1))


def test_deck_passes_hold_both_settled_windows():
    text = (ROOT / "benches" / "slow_change.sp").read_text()
    change = int(re.search(r"^\.param tchange = \{(\d+)/freq\}$", text, re.M).group(1))
    first, level, after = (deck_periods(text, name) for name in ("tcal", "tsteady", "tafter"))
    # SLOW rises where each later pass's level window ends, and never in the first pass
    assert change == level
    assert first < change
    # ten periods or more to recover ahead of each settled window and its reference
    assert level >= 2 * NCYC + 10
    assert after >= 2 * NCYC + 10
