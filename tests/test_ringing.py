"""Integration ringing on the current columns: no figure is read from it."""

import numpy as np
import pytest

import make_cases
from conftest import rec_of
from measure import BENCHES, MeasureError, check_ringing, measure_bench
from measure.__main__ import main
from measure.benches import currents_of
from measure.figures import RING_FLIPS, longest_alternation

FAST_CURRENTS = ["irfp", "irfn", "iload", "icore", "iddc", "isp", "isn"]


def test_fast_bench_reads_every_current():
    assert currents_of(BENCHES["fast"].figures) == FAST_CURRENTS
    assert currents_of(BENCHES["overdrive"].figures) == []


@pytest.mark.parametrize("column", FAST_CURRENTS)
@pytest.mark.parametrize("uniform", [True, False])
def test_ringing_record_fails(column, uniform, write):
    folder = write("fast", make_cases.ringing_case(column, uniform=uniform))
    with pytest.raises(MeasureError, match=f"{column} changes sign .* integration ringing"):
        measure_bench("fast", folder)


@pytest.mark.parametrize("amplitude", [2.7e-3, -2.8e-3])
def test_ringing_fails_whichever_sign_comes_first(amplitude):
    rec = rec_of(make_cases.ringing_case("icore", amplitude=amplitude))
    with pytest.raises(MeasureError, match="icore changes sign at 24 successive samples"):
        check_ringing(rec, ["icore"])


def test_burst_length_limit():
    rec = rec_of(make_cases.ringing_case("isp", flips=RING_FLIPS - 1))
    check_ringing(rec, ["isp"])
    rec = rec_of(make_cases.ringing_case("isp", flips=RING_FLIPS))
    with pytest.raises(MeasureError, match=f"isp changes sign at {RING_FLIPS} successive"):
        check_ringing(rec, ["isp"])


def test_ringing_below_the_floor_is_zero():
    rec = rec_of(make_cases.ringing_case("isp", amplitude=1e-9, flips=50))
    check_ringing(rec, ["isp"])


def test_real_currents_pass():
    for uniform in (True, False):
        rec = rec_of(make_cases.fast_case(uniform=uniform))
        check_ringing(rec, FAST_CURRENTS)
    t = np.linspace(0.0, 1e-6, 69)
    coarse_sine = np.sin(2 * np.pi * 13.56e6 * t + 0.3)  # five samples a period
    assert longest_alternation(coarse_sine)[0] == 1


def test_longest_alternation_known_runs():
    assert longest_alternation(np.array([1.0, -1.0, 1.0, -1.0, 1.0])) == (4, 0)
    assert longest_alternation(np.array([1.0, -1.0, 0.0, 1.0, -1.0, 1.0, 1.0, -1.0])) == (2, 3)
    assert longest_alternation(np.array([1.0, 2.0, 3.0])) == (0, 0)
    assert longest_alternation(np.array([1.0, -0.5, 1.0]), floor=0.5) == (0, 0)


def test_ringing_column_missing_fails():
    case = make_cases.fast_case()
    del case.columns["icore"]
    with pytest.raises(MeasureError, match="'icore' is absent"):
        check_ringing(rec_of(case), FAST_CURRENTS)


def test_cli_ringing_prints_no_figure(write, capsys, monkeypatch):
    folder = write("fast", make_cases.ringing_case("iload"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["fast"]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "iload changes sign" in out.err
