"""Loaders for bench records (.dat), bench parameters (.par) and junction pairs.

Every loader either returns complete, finite data or raises MeasureError with
the file name, the line number where one applies, and the reason.
"""

from __future__ import annotations

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasureError


def _read_text(path: str | Path) -> str:
    """Whole text of a file; missing, unreadable or blank files raise."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p}: missing file")
    try:
        text = p.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{p}: cannot read: {exc}") from exc
    if not text.strip():
        raise MeasureError(f"{p}: empty file")
    return text


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


@dataclass
class Record:
    """A transient record: strictly increasing time and named columns.

    Column names are lower case (SPICE names are case-insensitive).
    """

    source: str
    time: np.ndarray
    columns: dict[str, np.ndarray] = field(default_factory=dict)

    def has(self, name: str) -> bool:
        return name.lower() in self.columns

    def col(self, name: str) -> np.ndarray:
        """The column ``name``; an absent column raises."""
        key = name.lower()
        if key not in self.columns:
            known = " ".join(sorted(self.columns))
            raise MeasureError(f"{self.source}: needed column {key!r} is absent (columns: {known})")
        return self.columns[key]

    def node(self, name: str) -> np.ndarray:
        """Voltage of a node for a junction pair: ``0`` is ground.

        A node saved under its ngspice expression ``v(NAME)`` is found too.
        """
        key = name.lower()
        if key == "0":
            return np.zeros_like(self.time)
        if key in self.columns:
            return self.columns[key]
        if f"v({key})" in self.columns:
            return self.columns[f"v({key})"]
        return self.col(key)


def record_from_arrays(source: str, columns: dict[str, np.ndarray]) -> Record:
    """Build a Record from arrays with the same checks as a loaded file.

    ``columns`` must hold ``time``; every column is converted to float64.
    """
    if "time" not in {k.lower() for k in columns}:
        raise MeasureError(f"{source}: no 'time' column")
    cols: dict[str, np.ndarray] = {}
    n = None
    for name, values in columns.items():
        key = name.lower()
        if key in cols:
            raise MeasureError(f"{source}: column {key!r} appears twice")
        arr = np.asarray(values, dtype=float)
        if arr.ndim != 1:
            raise MeasureError(f"{source}: column {key!r} is not one-dimensional")
        if n is None:
            n = arr.size
        elif arr.size != n:
            raise MeasureError(f"{source}: column {key!r} has {arr.size} samples, expected {n}")
        cols[key] = arr
    time = cols.pop("time")
    _check_samples(source, time, cols)
    return Record(source=source, time=time, columns=cols)


def _check_samples(source: str, time: np.ndarray, cols: dict[str, np.ndarray]) -> None:
    if time.size < 2:
        raise MeasureError(f"{source}: fewer than two samples")
    for name, arr in [("time", time), *cols.items()]:
        bad = np.flatnonzero(~np.isfinite(arr))
        if bad.size:
            i = int(bad[0])
            raise MeasureError(
                f"{source}: non-finite value {arr[i]!r} in column {name!r} at sample {i + 1}"
            )
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = int(bad[0])
        raise MeasureError(
            f"{source}: time not strictly increasing at sample {i + 2} "
            f"({time[i]!r} then {time[i + 1]!r})"
        )


def load_dat(path: str | Path) -> Record:
    """Load an ngspice ``wrdata`` file written with wr_singlescale and wr_vecnames.

    The first line holds the column names (the first is ``time``); each other
    non-blank line holds one float per column. The file must end with a
    newline: a last line without one is a row cut by a truncated write.
    The rows are parsed by numpy; on any parse failure the file is scanned
    line by line to name the first bad line.
    """
    p = Path(path)
    source = str(p)
    if not p.is_file():
        raise MeasureError(f"{source}: missing file")
    try:
        with open(p, "rb") as fh:
            first = fh.readline()
            fh.seek(0, 2)
            size = fh.tell()
            fh.seek(size - 1 if size else 0)
            last = fh.read(1)
    except OSError as exc:
        raise MeasureError(f"{source}: cannot read: {exc}") from exc
    try:
        header = first.decode("utf-8").split()
    except UnicodeDecodeError:
        raise MeasureError(f"{source}: line 1 is not text") from None
    if not header:
        _read_text(p)  # raises "empty file" when every line is blank
        raise MeasureError(f"{source}: first line is blank, expected the column names")
    if last != b"\n":
        raise MeasureError(f"{source}: last line has no newline (file truncated mid-row)")
    for token in header:
        if _is_number(token):
            raise MeasureError(
                f"{source}: header missing or malformed: {token!r} in line 1 "
                "is a number, not a name"
            )
    names = [t.lower() for t in header]
    if names[0] != "time":
        raise MeasureError(f"{source}: first column is {names[0]!r}, expected 'time'")
    # "wrdata ... all" writes the scale once more as a plain vector
    scale_again = [j for j, n in enumerate(names) if j and n == "time"]
    if len(scale_again) > 1:
        raise MeasureError(f"{source}: column names repeated: time")
    rest = [n for j, n in enumerate(names) if j not in scale_again]
    if len(set(rest)) != len(rest):
        dup = sorted({n for n in rest if rest.count(n) > 1})
        raise MeasureError(f"{source}: column names repeated: {' '.join(dup)}")

    ncol = len(names)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # "input contained no data" is judged below
            data = np.loadtxt(p, dtype=float, comments=None, skiprows=1, ndmin=2,
                              encoding="utf-8")
    except (ValueError, UnicodeDecodeError):
        _diagnose(p, ncol)
        raise  # unreachable: _diagnose always raises
    if data.shape[0] == 0:
        raise MeasureError(f"{source}: header only, no data rows")
    if data.shape[1] != ncol:
        _diagnose(p, ncol)
    cols = {name: data[:, j].copy() for j, name in enumerate(names) if j not in scale_again}
    time = cols.pop("time")
    for j in scale_again:
        if not np.array_equal(data[:, j], time):
            raise MeasureError(f"{source}: column {j + 1} is named time but differs from the scale")
    _check_samples(source, time, cols)
    return Record(source=source, time=time, columns=cols)


def _diagnose(path: Path, ncol: int) -> None:
    """Raise MeasureError naming the first malformed data line of ``path``."""
    source = str(path)
    try:
        with open(path, encoding="utf-8") as fh:
            next(fh)
            for lineno, line in enumerate(fh, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != ncol:
                    raise MeasureError(
                        f"{source}: line {lineno} has {len(fields)} fields, expected {ncol}"
                    )
                for token in fields:
                    try:
                        float(token)
                    except ValueError:
                        raise MeasureError(
                            f"{source}: line {lineno}: cannot parse {token!r} as a number"
                        ) from None
    except UnicodeDecodeError:
        raise MeasureError(f"{source}: data is not text") from None
    raise MeasureError(f"{source}: a value cannot be parsed as a number")


class Params(dict):
    """Bench parameters (key to float) that remember the file they came from."""

    def __init__(self, source: str) -> None:
        super().__init__()
        self.source = source


def load_par(path: str | Path) -> Params:
    """Load ``key = value`` lines; values must be finite floats.

    Blank lines and lines starting with ``#`` or ``*`` are skipped. Any other
    line that is not ``key = value`` with a single-word key raises, as does a
    key given twice. Keys are lower case.
    """
    p = Path(path)
    source = str(p)
    text = _read_text(p)
    par = Params(source)
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line[0] in "#*":
            continue
        key, sep, value = line.partition("=")
        key = key.strip().lower()
        value = value.strip()
        if not sep or not key or len(key.split()) != 1 or not value:
            raise MeasureError(f"{source}: line {lineno}: expected 'key = value', got {raw!r}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(
                f"{source}: line {lineno}: value of {key!r} is not a number: {value!r}"
            ) from None
        if not math.isfinite(number):
            raise MeasureError(f"{source}: line {lineno}: value of {key!r} is not finite")
        if key in par:
            raise MeasureError(f"{source}: line {lineno}: key {key!r} given twice")
        par[key] = number
    return par


def need(par: dict[str, float], key: str) -> float:
    """The value of a needed parameter; a missing key raises."""
    k = key.lower()
    if k not in par:
        source = getattr(par, "source", "parameters")
        raise MeasureError(f"{source}: needed key {k!r} is missing")
    return par[k]


def read_pairs(path: str | Path) -> list[tuple[str, str]]:
    """Read junction pairs, one ``ANODE CATHODE`` per line.

    Blank lines and lines starting with ``#`` or ``*`` are skipped. A name is
    a record column or ``0`` for ground. A file without any pair raises.
    """
    p = Path(path)
    source = str(p)
    text = _read_text(p)
    pairs: list[tuple[str, str]] = []
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line[0] in "#*":
            continue
        fields = line.lower().split()
        if len(fields) != 2:
            raise MeasureError(f"{source}: line {lineno}: expected 'ANODE CATHODE', got {raw!r}")
        pairs.append((fields[0], fields[1]))
    if not pairs:
        raise MeasureError(f"{source}: no junction pairs")
    return pairs
