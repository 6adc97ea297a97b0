"""Structural checks of the product netlist in cells/."""

import re
from pathlib import Path

from conftest import ROOT
from measure.junctions import flatten, junction_pairs, parse, uncovered
from measure.data import read_pairs

CELLS = sorted((ROOT / "cells").glob("*.spice"))
BENCH_NETS = ["rfp", "rfn", "vout", "0", "slow"]


def abarect_devices():
    # The core is simulated from its flat extracted netlist
    return flatten(parse(CELLS), "abarect", "xdut", BENCH_NETS, ("rect_core",))


def test_pairs_file_covers_every_device():
    pairs = set(read_pairs(ROOT / "benches" / "junctions.txt"))
    devices = abarect_devices()
    assert len(devices) > 100
    assert uncovered(devices, pairs) == []


def test_pairs_file_is_current():
    pairs = read_pairs(ROOT / "benches" / "junctions.txt")
    assert sorted(pairs) == sorted(junction_pairs(abarect_devices()))


def test_start_up_decks_save_every_junction_net():
    saved = set(re.findall(r"\.save v\(([^)]+)\)", (ROOT / "benches" / "junction_save.inc").read_text()))
    nets = {n for pair in read_pairs(ROOT / "benches" / "junctions.txt") for n in pair if n != "0"}
    assert nets <= saved
    for deck in ("startup_fast.sp", "startup_slow.sp", "overdrive.sp"):
        assert ".include junction_save.inc" in (ROOT / "benches" / deck).read_text()


def test_control_blocks_never_touch_core_vout():
    # Comparators and bank take VOUT only through VDDC, so the VDDC ammeter sees
    # all of their current and none of it returns through the core's VOUT pin.
    devices = flatten(parse(CELLS), "rect_core", "xcore",
                      ["rfp", "rfn", "vcore", "vddc", "0", "slow"])
    control = [d for d in devices if d.path.startswith(("xcore.xcmpp.", "xcore.xcmpn.", "xcore.xbank."))]
    assert len(control) > 50
    for dev in control:
        assert "vcore" not in (dev.d, dev.g, dev.s, dev.b), dev.path


def test_fault_patches_apply(tmp_path):
    import shutil
    import subprocess

    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        copy = tmp_path / patch.stem
        for folder in ("cells", "layout"):
            shutil.copytree(ROOT / folder, copy / folder)
        done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert patch.read_text().lower().startswith("deliberate test bug")


CALIBRATED = ["fast", "core_fast", "slow", "slow_fast_mode", "slow_change", "startup_fast",
              "startup_slow", "overdrive"]


def control_lines(text):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line == ".control":
            inside = True
        elif line == ".endc":
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return lines


def test_every_calibrating_deck_shares_one_calibration():
    for bench in CALIBRATED:
        lines = control_lines((ROOT / "benches" / f"{bench}.sp").read_text())
        assert lines.count(".include calibrate.inc") == 1, bench
        assert not any(line.startswith("while") for line in lines), bench


def test_calibration_steps_at_period_over_100_or_finer():
    text = (ROOT / "benches" / "calibrate.inc").read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip() and line[0] != "*"]
    steps = {m.group(1): int(m.group(2)) for line in lines
             if (m := re.fullmatch(r"let (\w+) = period/(\d+)", line))}
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert runs and all(run[1] == "$&calstep" for run in runs)
    assert steps["calstep"] >= 100
