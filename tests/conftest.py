"""Shared helpers: the case generators of tests/cases/make_cases.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
for p in (str(ROOT), str(CASES)):
    if p not in sys.path:
        sys.path.insert(0, p)

import make_cases  # noqa: E402
from measure.data import record_from_arrays  # noqa: E402


def rec_of(case):
    """An in-memory Record of a make_cases Case."""
    return record_from_arrays("case", case.columns)


@pytest.fixture
def write(tmp_path):
    """Write a case as a bench run folder in a temporary directory."""

    def _write(bench, case, cal=None, sub="run"):
        return make_cases.write_case(tmp_path / sub, bench, case, cal)

    return _write
