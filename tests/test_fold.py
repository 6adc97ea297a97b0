"""Folding of extracted fingers into one transistor with nf."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "fold_fingers.py"
spec = importlib.util.spec_from_file_location("fold_fingers", SCRIPT)
fold_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_fingers)

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:5], dict(p.split("=") for p in fields[6:]))
    return found


def test_parallel_fingers_become_one_device_with_nf():
    text = "\n".join([
        ".subckt core RF DON NA WELL",
        f"X0 DON NA RF WELL {PFET} ad=0.18 pd=1.54 as=0.36 ps=3.08 w=1.25 l=0.5",
        f"X1 RF NA DON WELL {PFET} ad=0.18 pd=1.54 as=0.18 ps=1.54 w=1.25 l=0.5",
        "C0 DON WELL 1.5f",
        ".ends",
    ])
    folded, before, after = fold_fingers.fold(text)
    assert (before, after) == (2, 1)
    nets, params = devices(folded)["X0"]
    assert nets == ["DON", "NA", "RF", "WELL"]
    assert float(params["w"]) == pytest.approx(2.5)
    assert params["nf"] == "2"
    # The second finger has its drain on RF, so each net keeps its own areas
    assert float(params["ad"]) == pytest.approx(0.36)
    assert float(params["as"]) == pytest.approx(0.54)
    assert float(params["pd"]) == pytest.approx(3.08)
    assert float(params["ps"]) == pytest.approx(4.62)
    assert "C0 DON WELL 1.5f" in folded


def test_other_width_gate_or_net_stays_apart():
    text = "\n".join([
        f"X0 DON NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=1.25 l=0.5",
        f"X1 DON NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5",
        f"X2 DON LNA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=1.25 l=0.5",
        f"X3 DOFF NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=1.25 l=0.5",
    ])
    folded, before, after = fold_fingers.fold(text)
    assert (before, after) == (4, 4)
    assert all(params["nf"] == "1" for _, params in devices(folded).values())


def test_dummy_on_one_net_keeps_its_areas():
    text = "\n".join([
        f"X0 WELL WELL WELL WELL {PFET} ad=0.2 pd=2 as=0.4 ps=4 w=1.25 l=0.5",
        f"X1 WELL WELL WELL WELL {PFET} ad=0.2 pd=2 as=0.2 ps=2 w=1.25 l=0.5",
    ])
    _, params = devices(fold_fingers.fold(text)[0])["X0"]
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(1.0)
    assert float(params["pd"]) + float(params["ps"]) == pytest.approx(10.0)


@pytest.mark.parametrize("line", [
    f"X0 DON NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 l=0.5",
    f"X0 DON NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=1.2.5 l=0.5",
    f"X0 DON NA RF w=1 {PFET} ad=0.1 pd=1 as=0.1 ps=1 l=0.5",
    f"X0 DON NA RF WELL {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=10 l=0.5 nf=8",
])
def test_garbled_or_folded_line_fails(line):
    with pytest.raises(fold_fingers.FoldError):
        fold_fingers.fold(line + "\n")


def test_netlist_without_transistor_or_with_continuation_fails():
    with pytest.raises(fold_fingers.FoldError):
        fold_fingers.fold(".subckt core A\nC0 A 0 1f\n.ends\n")
    with pytest.raises(fold_fingers.FoldError):
        fold_fingers.fold(f"X0 DON NA RF WELL {PFET} ad=0.1 pd=1\n+ as=0.1 ps=1 w=1 l=0.5\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()
