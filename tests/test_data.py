"""Loaders: every malformed input raises MeasureError, good input loads exactly."""

import numpy as np
import pytest

from measure import MeasureError, load_dat, load_par, need, read_pairs

GOOD = (
    " time             vrfp             vout            \n"
    " 0.000000000e+00  0.000000000e+00  1.000000000e+00 \n"
    " 1.000000000e-10  6.283184894e-04  1.000000000e+00 \n"
    " 3.000000000e-10 -2.000000000e-03  1.500000000e+00 \n"
)


def dat(tmp_path, text, name="b.dat"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_good_file_loads(tmp_path):
    rec = load_dat(dat(tmp_path, GOOD))
    assert rec.time.tolist() == [0.0, 1e-10, 3e-10]
    assert rec.col("vrfp")[1] == pytest.approx(6.283184894e-04, rel=1e-12)
    assert rec.col("VOUT").tolist() == [1.0, 1.0, 1.5]


def test_blank_lines_are_skipped(tmp_path):
    lines = GOOD.splitlines(keepends=True)
    rec = load_dat(dat(tmp_path, lines[0] + lines[1] + "\n" + "".join(lines[2:]) + "\n"))
    assert rec.time.size == 3


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        ("   \n\n", "empty"),
        (" time vrfp\n", "no data rows"),
        (" 0.0 1.0\n 1.0 2.0\n", "header missing"),
        (" time 1.5 vout\n 0 0 0\n 1 1 1\n", "header missing"),
        (" vrfp time\n 0 0\n 1 1\n", "expected 'time'"),
        (" time vout vout\n 0 0 0\n 1 1 1\n", "repeated"),
        (" time vout\n 0 0\n 1 1 1\n", "has 3 fields"),
        (" time vout\n 0 0\n 1\n", "has 1 fields"),
        (" time vout\n 0 0\n 1 1.0q\n", "cannot parse '1.0q'"),
        (" time vout\n 0 0\n 1 abc\n", "cannot parse 'abc'"),
        (" time vout\n 0 0\n 1 nan\n", "non-finite"),
        (" time vout\n 0 0\n 1 -inf\n", "non-finite"),
        (" time vout\n 0 0\n 1 1\n 1 2\n", "not strictly increasing"),
        (" time vout\n 0 0\n 2 1\n 1 2\n", "not strictly increasing"),
        (" time vout\n 0 0\n", "fewer than two samples"),
        (" time vout\n 0 0\n 1 1", "truncated"),
    ],
)
def test_malformed_dat_raises(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        load_dat(dat(tmp_path, text))


def test_missing_dat_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        load_dat(tmp_path / "absent.dat")


def test_cut_mid_row_raises(tmp_path):
    """A file cut inside its last row, wherever the cut falls, is refused."""
    for cut in (len(GOOD) - 5, len(GOOD) - 20, len(GOOD) - 40):
        with pytest.raises(MeasureError):
            load_dat(dat(tmp_path, GOOD[:cut]))


def test_absent_column_raises(tmp_path):
    rec = load_dat(dat(tmp_path, GOOD))
    with pytest.raises(MeasureError, match="'iload' is absent"):
        rec.col("iload")


def test_node_lookup(tmp_path):
    text = " time v(xdut.w) vout\n 0 1 2\n 1 3 4\n"
    rec = load_dat(dat(tmp_path, text))
    assert rec.node("0").tolist() == [0.0, 0.0]
    assert rec.node("xdut.w").tolist() == [1.0, 3.0]
    assert rec.node("VOUT").tolist() == [2.0, 4.0]
    with pytest.raises(MeasureError, match="absent"):
        rec.node("xdut.nothere")


def test_par_loads(tmp_path):
    p = tmp_path / "b.par"
    p.write_text("period = 7.3746e-08\n# comment\n\nTarget_Peak=3.6\nunknown = 1\n")
    par = load_par(p)
    assert need(par, "period") == 7.3746e-08
    assert need(par, "target_peak") == 3.6


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        ("period 7e-8\n", "expected 'key = value'"),
        ("period =\n", "expected 'key = value'"),
        ("= 3\n", "expected 'key = value'"),
        ("two words = 3\n", "expected 'key = value'"),
        ("period = fast\n", "not a number"),
        ("period = nan\n", "not finite"),
        ("period = 1\nperiod = 2\n", "given twice"),
    ],
)
def test_malformed_par_raises(tmp_path, text, reason):
    p = tmp_path / "b.par"
    p.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        load_par(p)


def test_missing_par_key_raises(tmp_path):
    p = tmp_path / "b.par"
    p.write_text("period = 1e-7\n")
    with pytest.raises(MeasureError, match="b.par: needed key 'target_peak' is missing"):
        need(load_par(p), "target_peak")


def test_missing_par_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        load_par(tmp_path / "absent.par")


def test_pairs_file(tmp_path):
    p = tmp_path / "j.txt"
    p.write_text("# pairs\nVOUT xdut.WellP\n0 rfp\n")
    assert read_pairs(p) == [("vout", "xdut.wellp"), ("0", "rfp")]
    p.write_text("# pairs only in comments\n")
    with pytest.raises(MeasureError, match="no junction pairs"):
        read_pairs(p)
    p.write_text("vout xdut.wellp extra\n")
    with pytest.raises(MeasureError, match="expected 'ANODE CATHODE'"):
        read_pairs(p)
    with pytest.raises(MeasureError, match="missing file"):
        read_pairs(tmp_path / "absent.txt")


def test_loaded_arrays_match_written(tmp_path):
    """A generated file reads back to the arrays it was written from (to print precision)."""
    import make_cases

    case = make_cases.calibration_case()
    path = tmp_path / "c.dat"
    make_cases.write_dat(path, case.columns)
    rec = load_dat(path)
    np.testing.assert_allclose(rec.time, case.columns["time"], rtol=1e-9)
    np.testing.assert_allclose(rec.col("vrfp"), case.columns["vrfp"], rtol=1e-9, atol=1e-15)


def test_second_time_column_equal_to_the_scale_is_dropped(tmp_path):
    path = tmp_path / "all.dat"
    path.write_text(" time vout time\n 0 1 0\n 1e-9 2 1e-9\n")
    rec = load_dat(path)
    assert list(rec.columns) == ["vout"]


def test_second_time_column_that_differs_is_refused(tmp_path):
    path = tmp_path / "all.dat"
    path.write_text(" time vout time\n 0 1 0\n 1e-9 2 2e-9\n")
    with pytest.raises(MeasureError):
        load_dat(path)
