"""Whole benches: window checks, start-up figures and the command line."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import ROOT, rec_of
from measure import (
    BENCHES,
    MeasureError,
    forward_bias_v,
    handover_v,
    measure_bench,
    settle_us,
    steady_window,
    vout_max_v,
)
from measure.__main__ import main

FIG_TOL = {"pce_pct": 0.005, "vout_ratio": 0.005, "reverse_charge_pct": 0.01,
           "control_current_ua": 0.005, "input_peak_v": 0.005, "settle_us": 0.005,
           "handover_v": 0.005, "vout_max_v": 0.005, "vout_dip_ratio": 1e-5}
ABS_TOL = {"gate_edges": 0.0, "gate_edges_min": 0.0, "lateness_ns": 0.01, "forward_bias_v": 0.002}


def check_figures(got, expect, bench):
    assert list(got) == list(BENCHES[bench].figures)
    for name, value in got.items():
        if name in ABS_TOL:
            assert value == pytest.approx(expect[name], abs=ABS_TOL[name]), name
        else:
            assert value == pytest.approx(expect[name], rel=FIG_TOL[name]), name


def figure_lines(out):
    return [line for line in out.splitlines() if re.fullmatch(r"\S+ = \S+", line)]


def run_cli(folder, bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main([bench])
    out = capsys.readouterr()
    return code, out.out, out.err


# -- the steady window ---------------------------------------------------------


def test_short_record_raises():
    case = make_cases.fast_case()
    t = case.columns["time"]
    keep = t >= 2 * case.par["period"]  # 39 periods left
    rec = rec_of(make_cases.Case({k: v[keep] for k, v in case.columns.items()}, case.par))
    with pytest.raises(MeasureError, match="needs 40"):
        steady_window(rec, case.par["period"])


def test_record_short_of_tstop_raises():
    case = make_cases.fast_case()
    rec = rec_of(case)
    with pytest.raises(MeasureError, match="short of tstop"):
        steady_window(rec, case.par["period"], case.par["tstop"] * 1.001)


def test_ramping_vout_is_unsettled():
    case = make_cases.fast_case(vout_ramp=0.02)
    rec = rec_of(case)
    with pytest.raises(MeasureError, match="not settled"):
        steady_window(rec, case.par["period"], case.par["tstop"])


def test_slow_drift_within_limit_is_settled():
    case = make_cases.fast_case(vout_ramp=0.001)
    rec = rec_of(case)
    steady_window(rec, case.par["period"], case.par["tstop"])


# -- start-up ------------------------------------------------------------------


def test_startup_figures():
    case = make_cases.startup_case()
    rec = rec_of(case)
    p = case.par
    assert settle_us(rec, p["period"], p["final_vout"], p["tstop"]) == pytest.approx(
        case.expect["settle_us"], rel=1e-3)
    assert handover_v(rec) == pytest.approx(case.expect["handover_v"], rel=1e-3)
    pairs = [("vout", "xdut.xcore.wellp"), ("rfp", "xdut.xcore.wellp"), ("0", "xdut.xcore.nd")]
    assert forward_bias_v(rec, pairs) == pytest.approx(0.22, abs=1e-3)
    assert forward_bias_v(rec, pairs[2:]) == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("first_gate", ["gatep", "gaten"])
def test_handover_either_gate(first_gate):
    case = make_cases.startup_case(first_gate=first_gate)
    assert handover_v(rec_of(case)) == pytest.approx(case.expect["handover_v"], rel=1e-3)


def test_no_handover_raises():
    case = make_cases.startup_case()
    case.columns["gatep"] = case.columns["vout"].copy()
    case.columns["gaten"] = case.columns["vout"] - 0.5
    with pytest.raises(MeasureError, match="no handover"):
        handover_v(rec_of(case))


@pytest.mark.parametrize("shape", ["flat", "stalled_rise"])
def test_stalled_startup_raises(shape):
    case = make_cases.startup_case(stall=0.5)
    if shape == "flat":
        case.columns["vout"] = np.full_like(case.columns["vout"], 0.5 * case.par["final_vout"])
    rec = rec_of(case)
    p = case.par
    with pytest.raises(MeasureError, match="did not reach final_vout"):
        settle_us(rec, p["period"], p["final_vout"], p["tstop"])


def test_startup_overshooting_final_raises():
    case = make_cases.startup_case(stall=1.02)
    p = case.par
    with pytest.raises(MeasureError, match="did not reach final_vout"):
        settle_us(rec_of(case), p["period"], p["final_vout"], p["tstop"])


def test_forward_bias_missing_column_raises():
    rec = rec_of(make_cases.startup_case())
    with pytest.raises(MeasureError, match="'xdut.xcore.welln' is absent"):
        forward_bias_v(rec, [("vout", "xdut.xcore.wellp"), ("rfp", "xdut.xcore.welln")])


def test_vout_max_over_whole_record():
    case = make_cases.startup_case()
    case.columns["vout"][10] = 9.0  # a spike far from the window
    assert vout_max_v(rec_of(case)) == 9.0


# -- benches through measure_bench -------------------------------------------


def all_benches():
    return {
        "fast": (make_cases.fast_case(), None),
        "core_fast": (make_cases.fast_case(), None),
        "slow": (make_cases.fast_case(freq=make_cases.F_SLOW, per_period=200), None),
        "slow_fast_mode": (make_cases.fast_case(freq=make_cases.F_SLOW, per_period=200), None),
        "overdrive": (make_cases.overdrive_case(), None),
        "startup_fast": (make_cases.startup_case(), make_cases.calibration_case()),
        "startup_slow": (make_cases.startup_case(freq=make_cases.F_SLOW, tau=5e-6, t_end=60e-6),
                         make_cases.calibration_case(freq=make_cases.F_SLOW)),
        "slow_change": (make_cases.slow_change_case(), None),
    }


def test_every_bench_has_a_case():
    assert set(all_benches()) == set(BENCHES)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_figures(bench, write):
    case, cal = all_benches()[bench]
    folder = write(bench, case, cal)
    check_figures(measure_bench(bench, folder), case.expect, bench)


def test_unknown_bench_raises(tmp_path):
    with pytest.raises(MeasureError, match="unknown bench"):
        measure_bench("nosuch", tmp_path)


# -- command line -------------------------------------------------------------


def test_cli_end_to_end(write):
    """python3 -m measure fast, from the project root, on a written run folder."""
    case = make_cases.fast_case()
    folder = write("fast", case)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "measure", "fast"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    got = {}
    for line in proc.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, line
        got[name] = float(value)
    check_figures(got, case.expect, "fast")


def test_cli_failure_prints_no_figure(write):
    case = make_cases.fast_case(vout_ramp=0.02)
    folder = write("fast", case)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "measure", "fast"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "not settled" in proc.stderr


def test_cli_startup(write, capsys, monkeypatch):
    case, cal = all_benches()["startup_fast"]
    folder = write("startup_fast", case, cal)
    code, out, err = run_cli(folder, "startup_fast", capsys, monkeypatch)
    assert code == 0, err
    names = [line.split(" = ")[0] for line in figure_lines(out)]
    assert names == list(BENCHES["startup_fast"].figures)
    assert out.splitlines()[len(names):] == WORST_JUNCTIONS


WORST_JUNCTIONS = [
    "worst junction 1: vout over xdut.xcore.wellp by 0.2200 V at 3.0000 us",
    "worst junction 2: 0 over xdut.xcore.nd by 0.1500 V at 5.0000 us",
    "worst junction 3: rfp over xdut.xcore.wellp by 0.1184 V at 2.9720 us",
]


def test_cli_failed_startup_still_names_its_junctions(write, capsys, monkeypatch):
    folder = write("startup_fast", make_cases.startup_case(stall=0.5), make_cases.calibration_case())
    code, out, err = run_cli(folder, "startup_fast", capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert [line.split(" by ")[0] for line in out.splitlines()] == [
        line.split(" by ")[0] for line in WORST_JUNCTIONS]
    assert "did not reach final_vout" in err


def test_cli_overdrive_names_its_junctions(write, capsys, monkeypatch):
    folder = write("overdrive", make_cases.overdrive_case())
    code, out, err = run_cli(folder, "overdrive", capsys, monkeypatch)
    assert code == 0, err
    notes = out.splitlines()[len(figure_lines(out)):]
    assert len(notes) == 3
    assert notes[0].startswith("worst junction 1: vout over xdut.xcore.wellp by 0.0800 V at ")


def edit_lines(path, fn):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(fn(lines)))


def set_field(lines, row, col, text):
    fields = lines[row].split()
    fields[col] = text
    lines[row] = " " + "  ".join(fields) + " \n"
    return lines


def cut_mid_row(path):
    text = path.read_text()
    cut = int(len(text) * 0.97)
    while text[cut - 1] == "\n" or text[cut] == "\n":
        cut -= 1
    path.write_text(text[:cut])


FAULTS = {
    "cut_mid_row": (lambda f: cut_mid_row(f / "fast.dat"), "truncated"),
    "cut_short_of_tstop": (lambda f: edit_lines(f / "fast.dat", lambda ls: ls[:-5]),
                           "short of tstop"),
    "nan_value": (lambda f: edit_lines(f / "fast.dat", lambda ls: set_field(ls, 5000, 3, "nan")),
                  "non-finite"),
    "inf_value": (lambda f: edit_lines(f / "fast.dat", lambda ls: set_field(ls, 9000, 6, "inf")),
                  "non-finite"),
    "time_backwards": (lambda f: edit_lines(f / "fast.dat",
                                            lambda ls: ls[:700] + [ls[701], ls[700]] + ls[702:]),
                       "not strictly increasing"),
    "unparsable": (lambda f: edit_lines(f / "fast.dat",
                                        lambda ls: set_field(ls, 300, 2, "1.2e-0x")),
                   "cannot parse"),
    "short_line": (lambda f: edit_lines(f / "fast.dat",
                                        lambda ls: ls[:300] + [" 1.0e-09 2.0\n"] + ls[300:]),
                   "has 2 fields"),
    "no_header": (lambda f: edit_lines(f / "fast.dat", lambda ls: ls[1:]), "header missing"),
    "empty_dat": (lambda f: (f / "fast.dat").write_text(""), "empty"),
    "no_dat": (lambda f: (f / "fast.dat").unlink(), "missing file"),
    "no_par": (lambda f: (f / "fast.par").unlink(), "missing file"),
    "par_key_missing": (lambda f: edit_lines(f / "fast.par",
                                             lambda ls: [x for x in ls if "target_peak" not in x]),
                        "'target_peak' is missing"),
    "par_line_bad": (lambda f: edit_lines(f / "fast.par", lambda ls: ls + ["period 3\n"]),
                     "expected 'key = value'"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_cli_fault_exits_1(fault, write, capsys, monkeypatch):
    folder = write("fast", make_cases.fast_case())
    damage, reason = FAULTS[fault]
    damage(folder)
    code, out, err = run_cli(folder, "fast", capsys, monkeypatch)
    assert code == 1
    assert out == ""
    assert reason in err


@pytest.mark.parametrize(
    "bench, make, reason",
    [
        ("fast", lambda: (make_cases.fast_case(vout_ramp=0.02), None), "not settled"),
        ("fast", lambda: (make_cases.fast_case(amplitude=3.6 * 1.03), None), "off the target"),
        ("slow", lambda: (make_cases.fast_case(freq=make_cases.F_SLOW, per_period=200,
                                               amplitude=3.6 * 0.97), None), "off the target"),
        ("startup_fast",
         lambda: (make_cases.startup_case(stall=0.5), make_cases.calibration_case()),
         "did not reach final_vout"),
        ("startup_fast", lambda: (make_cases.startup_case(),
                                  make_cases.calibration_case(amplitude=3.6 * 1.03)),
         "startup_fast_cal.dat: input peak"),
        ("startup_fast", lambda: (make_cases.startup_case(), None),
         "startup_fast_cal.dat: missing"),
    ],
)
def test_cli_bench_fault_exits_1(bench, make, reason, write, capsys, monkeypatch):
    case, cal = make()
    folder = write(bench, case, cal)
    code, out, err = run_cli(folder, bench, capsys, monkeypatch)
    assert code == 1
    assert figure_lines(out) == []
    assert reason in err


def test_cli_flat_stalled_startup_exits_1(write, capsys, monkeypatch):
    case = make_cases.startup_case()
    case.columns["vout"] = np.full_like(case.columns["vout"], 0.5 * case.par["final_vout"])
    folder = write("startup_fast", case, make_cases.calibration_case())
    code, out, err = run_cli(folder, "startup_fast", capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert "did not reach final_vout" in err


@pytest.mark.parametrize("missing", ["iddc", "gaten", "icore", "irfn"])
def test_cli_missing_column_exits_1(missing, write, capsys, monkeypatch):
    case = make_cases.fast_case()
    del case.columns[missing]
    folder = write("fast", case)
    code, out, err = run_cli(folder, "fast", capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert f"'{missing}' is absent" in err


@pytest.mark.parametrize("bench", ["overdrive", "startup_fast"])
def test_cli_junction_faults_exit_1(bench, write, capsys, monkeypatch):
    case, cal = all_benches()[bench]
    folder = write(bench, case, cal)
    (folder / "junctions.txt").write_text("vout xdut.xcore.wellp\n0 xdut.xcore.absent\n")
    code, out, err = run_cli(folder, bench, capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert "'xdut.xcore.absent' is absent" in err
    (folder / "junctions.txt").unlink()
    code, out, err = run_cli(folder, bench, capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert "junctions.txt: missing file" in err


def test_cli_cal_truncated_exits_1(write, capsys, monkeypatch):
    folder = write("startup_fast", *all_benches()["startup_fast"])
    edit_lines(folder / "startup_fast_cal.dat", lambda ls: ls[:-3])
    code, out, err = run_cli(folder, "startup_fast", capsys, monkeypatch)
    assert code == 1 and figure_lines(out) == []
    assert "short of tstop" in err


def test_make_cases_script_writes_every_bench(tmp_path):
    script = ROOT / "tests" / "cases" / "make_cases.py"
    proc = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    for bench in BENCHES:
        first_line = (tmp_path / bench / f"{bench}.dat").read_text().split("\n", 1)[0]
        assert first_line.split()[0] == "time"
        assert (tmp_path / bench / f"{bench}.par").is_file()
