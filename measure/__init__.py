"""Waveform measurements of the abarect rectifier benches.

The ngspice decks write ``BENCH.dat`` (``wrdata`` with ``wr_singlescale`` and
``wr_vecnames``) and ``BENCH.par`` (``key = value`` lines). This package loads
them, checks that they are complete and settled, and computes the figures
named in ``measure.benches.BENCHES``. ``python3 -m measure BENCH`` prints them.
"""

from .errors import MeasureError
from .data import Record, load_dat, load_par, need, read_pairs
from .figures import (
    NCYC,
    Window,
    check_level,
    check_ringing,
    check_span,
    control_current_ua,
    forward_bias_v,
    gate_edges,
    gate_edge_range,
    handover_v,
    input_peak,
    input_power,
    lateness_ns,
    output_power,
    pce_pct,
    reverse_charge_pct,
    settle_us,
    settled_window,
    steady_window,
    vout_dip_ratio,
    vout_max_v,
    vout_ratio,
    worst_junctions,
)
from .benches import BENCHES, measure_bench

__all__ = [
    "BENCHES",
    "MeasureError",
    "NCYC",
    "Record",
    "Window",
    "check_level",
    "check_ringing",
    "check_span",
    "control_current_ua",
    "forward_bias_v",
    "gate_edge_range",
    "gate_edges",
    "handover_v",
    "input_peak",
    "input_power",
    "lateness_ns",
    "load_dat",
    "load_par",
    "measure_bench",
    "need",
    "output_power",
    "pce_pct",
    "read_pairs",
    "reverse_charge_pct",
    "settle_us",
    "settled_window",
    "steady_window",
    "vout_dip_ratio",
    "vout_max_v",
    "vout_ratio",
    "worst_junctions",
]
