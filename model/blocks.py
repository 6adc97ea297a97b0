"""Model parameters from the block benches' printed figures and the benches' own decks."""

from __future__ import annotations

import re
from pathlib import Path

from .rectifier import Blocks, ModelError, Tank

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def spice_number(text: str) -> float:
    """1u, 13.56meg, 4.26, 2k as floats."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_figures(log: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return figures


def need(figures: dict[str, float], names: list[str], source: str) -> list[float]:
    missing = [n for n in names if n not in figures]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return [figures[n] for n in names]


def blocks(comparator: dict[str, float], pass_stage: dict[str, float]) -> Blocks:
    """One mode's parameters from its comparator deck and the pass_stage deck."""
    von, voff, ton, late, ramp_on, ramp_off, idle, closed, edges = need(
        comparator,
        ["von_mv", "voff_mv", "ton_ns", "lateness_ns", "ramp_on_v_per_ns",
         "ramp_off_v_per_ns", "idle_ua", "closed_ua", "edges_pc"],
        "the comparator deck",
    )
    rp, rn, qg = need(pass_stage, ["rp_ohm", "rn_ohm", "qg_pc"], "the pass_stage deck")
    return Blocks(
        rp=rp, rn=rn, qg=qg * 1e-12,
        von=von * 1e-3, voff=voff * 1e-3,
        ton=ton * 1e-9, lateness=late * 1e-9,
        ramp_on=ramp_on * 1e9, ramp_off=ramp_off * 1e9,
        idle=idle * 1e-6, closed=closed * 1e-6,
        qlogic=2 * (edges * 1e-12 - qg * 1e-12),
    )


def tank(deck: Path) -> Tank:
    """Coil, tuning and load of a bench deck: its .param lines and its RLOAD and CLOAD."""
    params, elements = {}, {}
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[2] == "=":
            params[words[1].lower()] = words[3]
        elif len(words) == 4 and words[0].upper() in ("RLOAD", "CLOAD"):
            elements[words[0].upper()] = words[3]
    try:
        return Tank(
            freq=spice_number(params["freq"]),
            lcoil=spice_number(params["lcoil"]),
            rload=spice_number(elements["RLOAD"]),
            cload=spice_number(elements["CLOAD"]),
        )
    except KeyError as exc:
        raise ModelError(f"{deck} has no {exc.args[0]}") from None
