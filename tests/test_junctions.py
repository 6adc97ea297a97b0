"""Junction pair generator on the test netlists in tests/cases/."""

import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError, forward_bias_v, read_pairs
from measure.data import record_from_arrays
from measure.junctions import (
    deck_nets,
    flatten,
    junction_pairs,
    main,
    parse,
    uncovered,
    write_pairs,
)

TOP = CASES / "junction_top.spice"

DEVICES = [
    ("pfet", "xdut.xsw.xm1", "rfp", "xdut.ctl", "vout", "xdut.wellp"),
    ("pfet", "xdut.xwell.xmt", "vout", "vout", "xdut.wellp", "xdut.wellp"),
    ("nfet", "xdut.xpd.xmn", "xdut.ctl", "xdut.ctl", "xdut.xpd.mid", "0"),
    ("nfet", "xdut.xpd.mx2", "xdut.xpd.mid", "0", "0", "0"),
]
PAIRS = [
    ("vout", "xdut.wellp"),
    ("rfp", "xdut.wellp"),
    ("0", "xdut.ctl"),
    ("0", "xdut.xpd.mid"),
]


def devices(nets=("rfp", "vout", "0")):
    return flatten(parse([TOP]), "chip", "xdut", list(nets) if nets else None)


def test_devices_and_nets():
    got = [(d.kind, d.path, d.d, d.g, d.s, d.b) for d in devices()]
    assert got == DEVICES
    assert devices()[0].model == "sky130_fd_pr__pfet_g5v0d10v5"


def test_pairs():
    assert junction_pairs(devices()) == PAIRS


def test_ports_default_to_own_names():
    assert junction_pairs(devices(nets=None)) == PAIRS


def test_ports_follow_bench_nets():
    pairs = junction_pairs(devices(nets=("RF_A", "Out", "GND")))
    assert pairs == [("out", "xdut.wellp"), ("rf_a", "xdut.wellp"), ("0", "xdut.ctl"),
                     ("0", "xdut.xpd.mid")]


def test_all_covered():
    assert uncovered(devices(), PAIRS) == []


def test_pmos_missing_its_pair_is_reported():
    pairs = [p for p in PAIRS if p != ("rfp", "xdut.wellp")]
    assert [d.path for d in uncovered(devices(), pairs)] == ["xdut.xsw.xm1"]


def test_shared_pair_missing_reports_every_device():
    pairs = [p for p in PAIRS if p != ("vout", "xdut.wellp")]
    assert [d.path for d in uncovered(devices(), pairs)] == ["xdut.xsw.xm1", "xdut.xwell.xmt"]
    pairs = [p for p in PAIRS if p != ("0", "xdut.xpd.mid")]
    assert [d.path for d in uncovered(devices(), pairs)] == ["xdut.xpd.xmn", "xdut.xpd.mx2"]


def test_reversed_pair_does_not_cover():
    pairs = [p for p in PAIRS if p != ("rfp", "xdut.wellp")] + [("xdut.wellp", "rfp")]
    assert [d.path for d in uncovered(devices(), pairs)] == ["xdut.xsw.xm1"]


def test_pairs_file_feeds_forward_bias(tmp_path):
    path = tmp_path / "junctions.txt"
    write_pairs(path, junction_pairs(devices()))
    pairs = read_pairs(path)
    assert pairs == PAIRS
    t = np.linspace(0, 1e-6, 11)
    cols = {"time": t, "vout": np.full(11, 3.0), "rfp": np.full(11, 2.0),
            "xdut.wellp": np.full(11, 3.1), "xdut.ctl": np.full(11, 1.0),
            "xdut.xpd.mid": np.full(11, 0.5)}
    cols["xdut.xpd.mid"][4] = -0.27
    rec = record_from_arrays("junction record", cols)
    assert forward_bias_v(rec, pairs) == pytest.approx(0.27)
    del cols["xdut.ctl"]
    with pytest.raises(MeasureError, match="'xdut.ctl' is absent"):
        forward_bias_v(record_from_arrays("junction record", cols), pairs)


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


@pytest.mark.parametrize(
    "text, reason",
    [
        (".subckt t a\nX1 a b nothere\n.ends\n", "undefined subcircuit nothere"),
        (".subckt t a\n.include absent.spice\n.ends\n", "missing file"),
        (".subckt t a\nX1 a t2\n.ends\n.subckt t2 p q\n.ends\n", "which has 2 ports"),
        (".subckt t a\nX1 a a a sky130_fd_pr__nfet_01v8\n.ends\n", "needs 4 nodes"),
        (".subckt t a\nX1 a t\n.ends\n", "instantiates itself"),
        (".subckt t a\nX1 a a a a sky130_fd_pr__nfet_01v8\n", "has no .ends"),
        (".ends\n", ".ends without .subckt"),
        ("+ a b\n", "nothing to continue"),
    ],
)
def test_netlist_errors(tmp_path, text, reason):
    path = write(tmp_path, "n.spice", text)
    with pytest.raises(MeasureError, match=reason):
        flatten(parse([path]), "t", "xdut", ["a"])


def test_undefined_top_and_wrong_net_count():
    with pytest.raises(MeasureError, match="not defined"):
        flatten(parse([TOP]), "abarect", "xdut", None)
    with pytest.raises(MeasureError, match="given 2 nets"):
        flatten(parse([TOP]), "chip", "xdut", ["rfp", "vout"])


def test_subckt_defined_twice(tmp_path):
    a = write(tmp_path, "a.spice", ".subckt t a\n.ends\n")
    b = write(tmp_path, "b.spice", ".subckt t a\n.ends\n")
    with pytest.raises(MeasureError, match="already defined"):
        parse([a, b])


def test_file_listed_and_included_is_read_once():
    leaf = CASES / "junction_leaf.spice"
    devs = flatten(parse([leaf, TOP]), "chip", "xdut", ["rfp", "vout", "0"])
    assert junction_pairs(devs) == PAIRS


def test_deck_nets(tmp_path):
    deck = write(tmp_path, "b.sp",
                 "xdut x1 x2 x3 chip\n.include whatever.spice\nXDUT RFX out 0 chip\n.end\n")
    assert deck_nets(deck, "xdut", "chip") == ["rfx", "out", "0"]
    with pytest.raises(MeasureError, match="no instance"):
        deck_nets(deck, "xother", "chip")
    with pytest.raises(MeasureError, match="not abarect"):
        deck_nets(deck, "xdut", "abarect")


def test_cli(tmp_path, capsys):
    out = tmp_path / "junctions.txt"
    assert main([str(TOP), "--top", "chip", "--nets", "rfp", "vout", "0", "-o", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in printed] == [d[1] for d in DEVICES]
    assert read_pairs(out) == PAIRS
    assert main([str(TOP), "--top", "chip", "--nets", "rfp", "vout", "0", "--check", str(out)]) == 0
    out.write_text("".join(f"{a} {c}\n" for a, c in PAIRS if a != "rfp"))
    capsys.readouterr()
    assert main([str(TOP), "--top", "chip", "--nets", "rfp", "vout", "0", "--check", str(out)]) == 1
    assert "uncovered xdut.xsw.xm1: rfp xdut.wellp" in capsys.readouterr().err
    deck = write(tmp_path, "b.sp", "bench\nxdut rfp vout 0 chip\n")
    assert main([str(TOP), "--top", "chip", "--deck", str(deck), "--check", str(out)]) == 1
    assert main([str(TOP), "--top", "nosuch", "--nets", "a"]) == 1


def test_drawn_cell_takes_flat_extracted_names():
    got = [(d.path, d.d, d.g, d.s, d.b) for d in
           flatten(parse([TOP]), "chip", "xdut", ["rfp", "vout", "0"], ("chip",))]
    assert got == [
        ("xdut.xsw_xm1", "rfp", "xdut.ctl", "vout", "xdut.wellp"),
        ("xdut.xwell_xmt", "vout", "vout", "xdut.wellp", "xdut.wellp"),
        ("xdut.xpd_xmn", "xdut.ctl", "xdut.ctl", "xdut.xpd_mid", "0"),
        ("xdut.xpd_mx2", "xdut.xpd_mid", "0", "0", "0"),
    ]
