from dataclasses import replace
from pathlib import Path

import pytest

from model import blocks as blk
from model.rectifier import (
    Blocks,
    ModelError,
    Tank,
    half_cycle,
    ideal,
    operating_point,
    reverse_charge,
    ripple,
    _periodic,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Block figures of the drawn core at tt in fast mode, as the comparator and
# pass_stage decks print them
COMPARATOR = (CASES / "model_comparator_tt.log").read_text()
PASS_STAGE = (CASES / "model_pass_stage_tt.log").read_text()


@pytest.fixture(scope="module")
def typical() -> Blocks:
    return blk.blocks(blk.read_figures(COMPARATOR), blk.read_figures(PASS_STAGE))


@pytest.fixture(scope="module")
def tank() -> Tank:
    return blk.tank(ROOT / "benches" / "fast.sp")


# LIMITS


def test_ideal_switch_is_loss_free(typical, tank):
    op = operating_point(ideal(typical), tank, 3.6)
    assert op.pce_pct == pytest.approx(100, abs=0.05)
    assert op.vout == pytest.approx(3.6 - op.ripple / 2, abs=0.02)
    assert op.reverse_charge_pct < 0.01


def test_doubled_rp_costs_its_conduction_loss(typical, tank):
    # Closing at VOUT, so that the switch carries the coil current alone and no
    # terminal overshoot is dumped through it
    prompt = replace(typical, ton=0.0, von=0.0)
    base = operating_point(prompt, tank, 3.6)
    h = half_cycle(prompt, tank, base.iamp, *_periodic(prompt, tank, base.iamp))
    span = h.t[-1] - h.t[0]
    extra = h.e_switch * prompt.rp / (prompt.rp + prompt.rn) / span
    expected = 100 * base.p_out / (base.p_in + extra)

    doubled = operating_point(replace(prompt, rp=2 * prompt.rp), tank, 3.6)
    assert base.pce_pct - doubled.pce_pct == pytest.approx(base.pce_pct - expected, rel=0.15)


def test_energy_balance(typical, tank):
    op = operating_point(typical, tank, 3.6)
    h = half_cycle(typical, tank, op.iamp, *_periodic(typical, tank, op.iamp))
    span = h.t[-1] - h.t[0]
    p_control = op.control_current * op.vout
    assert op.p_in == pytest.approx(op.p_out + h.e_switch / span + p_control, rel=2e-3)


def test_late_turn_off_adds_the_charge_under_the_ramp(typical, tank):
    def reverse(b):
        iamp = operating_point(b, tank, 3.6).iamp
        h = half_cycle(b, tank, iamp, *_periodic(b, tank, iamp))
        return h.q_reverse, h

    early = replace(typical, lateness=typical.lateness + 0.5e-9)
    late = replace(typical, lateness=typical.lateness + 1.5e-9)
    q_early, h_early = reverse(early)
    q_late, h_late = reverse(late)
    ramp_early = reverse_charge(h_early.zero_slope, h_early.t_open - h_early.t_zero)
    ramp_late = reverse_charge(h_late.zero_slope, h_late.t_open - h_late.t_zero)
    assert q_late > q_early
    assert q_late - q_early == pytest.approx(ramp_late - ramp_early, rel=0.15)


def test_ripple_is_the_load_charge_between_conductions(typical, tank):
    op = operating_point(typical, tank, 3.6)
    i_out = op.vout / tank.rload + op.control_current
    assert op.ripple == pytest.approx(ripple(i_out, tank, op.conduction_deg / 180), rel=0.1)


def test_reverse_charge_is_zero_before_the_current_ends():
    assert reverse_charge(5e6, -1e-9) == 0.0
    assert reverse_charge(5e6, 1e-9) == pytest.approx(2.5e-12)


# BLOCK RESULTS


def test_missing_block_figure_fails():
    figures = blk.read_figures(COMPARATOR)
    del figures["voff_mv"]
    with pytest.raises(ModelError, match="voff_mv"):
        blk.blocks(figures, blk.read_figures(PASS_STAGE))


def test_garbled_block_figure_fails():
    garbled = COMPARATOR.replace("ton_ns = ", "ton_ns = x")
    with pytest.raises(ModelError, match="ton_ns"):
        blk.blocks(blk.read_figures(garbled), blk.read_figures(PASS_STAGE))


def test_deck_without_coil_fails(tmp_path):
    deck = tmp_path / "fast.sp"
    text = (ROOT / "benches" / "fast.sp").read_text()
    deck.write_text("\n".join(l for l in text.splitlines() if not l.startswith(".param lcoil")))
    with pytest.raises(ModelError, match="lcoil"):
        blk.tank(deck)


def test_spice_numbers():
    assert blk.spice_number("13.56meg") == pytest.approx(13.56e6)
    assert blk.spice_number("1u") == pytest.approx(1e-6)
    assert blk.spice_number("2k") == pytest.approx(2e3)
    with pytest.raises(ModelError):
        blk.spice_number("{vdd}")


def test_block_decks_take_signoffs_spiceinit(tmp_path, monkeypatch):
    from model.bench import spiceinit
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spiceinit() == (tmp_path / ".spiceinit").read_text()


def test_block_decks_keep_nf_as_total_width_alone(monkeypatch):
    from model.bench import spiceinit
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lines = spiceinit().splitlines()
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines
