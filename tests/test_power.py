"""Powers, PCE, input level and vout ratio against analytic values."""

import numpy as np
import pytest

import make_cases
from conftest import rec_of
from measure import (
    MeasureError,
    check_level,
    input_peak,
    input_power,
    output_power,
    pce_pct,
    steady_window,
    vout_ratio,
)
from measure.data import record_from_arrays

REL = 0.005  # the 0.5 % the figures must hold


def window_of(case):
    rec = rec_of(case)
    return rec, steady_window(rec, case.par["period"], case.par["tstop"])


@pytest.mark.parametrize("uniform", [True, False])
def test_sinusoid_into_resistor(uniform):
    case = make_cases.resistor_case(uniform=uniform)
    rec, win = window_of(case)
    assert input_power(rec, win) == pytest.approx(case.expect["p_in"], rel=REL)
    assert output_power(rec, win) == pytest.approx(case.expect["p_out"], rel=REL)
    assert pce_pct(rec, win) == pytest.approx(case.expect["pce_pct"], rel=REL)


def test_doubled_current_is_caught():
    case = make_cases.resistor_case()
    case.columns["irfp"] = 2 * case.columns["irfp"]
    case.columns["irfn"] = 2 * case.columns["irfn"]
    rec, win = window_of(case)
    p_in = input_power(rec, win)
    assert p_in == pytest.approx(2 * case.expect["p_in"], rel=REL)
    assert pce_pct(rec, win) == pytest.approx(case.expect["pce_pct"] / 2, rel=REL)
    assert abs(pce_pct(rec, win) / case.expect["pce_pct"] - 1) > 10 * REL


def test_swapped_current_sign_is_caught():
    case = make_cases.resistor_case()
    case.columns["irfp"] = -case.columns["irfp"]
    case.columns["irfn"] = -case.columns["irfn"]
    rec, win = window_of(case)
    assert input_power(rec, win) == pytest.approx(-case.expect["p_in"], rel=REL)
    with pytest.raises(MeasureError, match="input power .* is not positive"):
        pce_pct(rec, win)


def test_one_terminal_current_swapped_is_caught():
    """irfn with the wrong sign cancels the input power instead of adding to it."""
    case = make_cases.resistor_case()
    case.columns["irfn"] = -case.columns["irfn"]
    rec, win = window_of(case)
    assert abs(input_power(rec, win)) < 1e-3 * case.expect["p_in"]
    with pytest.raises(MeasureError):
        pce_pct(rec, win)


@pytest.mark.parametrize("r_load, vout", [(2000.0, 3.2), (500.0, 1.7)])
def test_resistive_load_power(r_load, vout):
    case = make_cases.resistor_case(vout=vout, r_load=r_load)
    rec, win = window_of(case)
    assert output_power(rec, win) == pytest.approx(vout ** 2 / r_load, rel=REL)


def test_rms_product_is_not_used():
    """Current 90 degrees out of phase with the voltage carries no power."""
    T = 1 / 13.56e6
    t = make_cases.time_grid(41 * T, T, 200, False)
    v = 1.8 * np.sin(2 * np.pi * t / T)
    i = 1e-3 * np.cos(2 * np.pi * t / T)
    rec = record_from_arrays("quadrature", {"time": t, "vrfp": v, "vrfn": -v, "irfp": i,
                                            "irfn": -i, "vout": np.full_like(t, 3.0),
                                            "iload": np.full_like(t, 1e-3)})
    win = steady_window(rec, T)
    assert abs(input_power(rec, win)) < 1e-3 * 1.8e-3


def test_non_uniform_equals_uniform():
    """The same waveforms on uniform and on random steps give the same figures."""
    figures = []
    for uniform in (True, False):
        case = make_cases.fast_case(uniform=uniform)
        rec, win = window_of(case)
        figures.append([input_power(rec, win), output_power(rec, win), pce_pct(rec, win),
                        input_peak(rec, win), vout_ratio(rec, win)])
    np.testing.assert_allclose(figures[0], figures[1], rtol=2e-3)


def test_sample_mean_would_be_wrong():
    """Dense samples in one half of each cycle bias a sample mean; the time integral is not."""
    T = 1e-6
    t = np.concatenate([np.linspace(n * T, (n + 0.5) * T, 80, endpoint=False).tolist()
                        + np.linspace((n + 0.5) * T, (n + 1) * T, 8, endpoint=False).tolist()
                        for n in range(41)] + [[41 * T]])
    v = 1.8 * np.sin(2 * np.pi * t / T)
    vout = 3.0 + 0.3 * np.sign(np.sin(2 * np.pi * t / T)) * np.sin(2 * np.pi * t / T) ** 2
    rec = record_from_arrays("skewed", {"time": t, "vrfp": v, "vrfn": -v, "vout": vout,
                                        "iload": vout / 1000})
    win = steady_window(rec, T)
    exact = (9.0 + 0.09 * 3 / 8) / 1000  # mean of (3 + 0.3 sin|sin|)^2 / R
    assert output_power(rec, win) == pytest.approx(exact, rel=2e-3)
    sample_mean = np.mean((vout * vout / 1000)[t >= win.t0])
    assert abs(sample_mean / exact - 1) > 0.01


def test_input_peak_and_level():
    case = make_cases.fast_case()
    rec, win = window_of(case)
    assert input_peak(rec, win) == pytest.approx(3.6, rel=1e-6)
    assert vout_ratio(rec, win) == pytest.approx(3.2 / 3.6, rel=1e-4)
    check_level(input_peak(rec, win), 3.6)


@pytest.mark.parametrize("factor", [1.03, 0.97, 1.015])
def test_wrong_amplitude_is_refused(factor):
    case = make_cases.fast_case(amplitude=3.6 * factor)
    rec, win = window_of(case)
    with pytest.raises(MeasureError, match="off the target"):
        check_level(input_peak(rec, win), 3.6)


def test_level_within_tolerance_passes():
    case = make_cases.fast_case(amplitude=3.6 * 1.005)
    rec, win = window_of(case)
    check_level(input_peak(rec, win), 3.6)
