"""Fold the parallel fingers of each extracted transistor into one instance with nf.

Usage: python3 layout/fold_fingers.py EXTRACTED OUT

Magic writes one instance per finger, about 390 transistors for the 220 of the
schematic, and the benches ran about 1.5 times slower on them. Fingers on the
same nets with the same model, width and length become one instance of their
summed width with nf set to their count, as the schematic writes them, so BSIM4
still takes one finger's width for its narrow-width terms.
"""

from __future__ import annotations

import sys
from pathlib import Path


class FoldError(Exception):
    """The extracted netlist cannot be folded without changing the circuit."""


def parse_device(line: str, number: int) -> tuple[str, list[str], str, dict[str, float]]:
    fields = line.split()
    if len(fields) < 7 or any("=" in f for f in fields[1:6]):
        raise FoldError(f"line {number}: transistor line without four nets and a model: {line!r}")
    params = {}
    for token in fields[6:]:
        key, sep, value = token.partition("=")
        if not sep:
            raise FoldError(f"line {number}: parameter without a value: {token!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError as exc:
            raise FoldError(f"line {number}: parameter {key} is not a number: {value!r}") from exc
    missing = {"w", "l", "ad", "as", "pd", "ps"} - params.keys()
    if missing:
        raise FoldError(f"line {number}: missing {', '.join(sorted(missing))}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise FoldError(f"line {number}: already folded or multiplied: {line!r}")
    return fields[0], fields[1:5], fields[5], params


def fold(text: str) -> tuple[str, int, int]:
    """The folded netlist, and the number of transistors before and after."""
    entries: list[str | tuple] = []
    groups: dict[tuple, dict] = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise FoldError(f"line {number}: continuation lines are not read")
        if line[:1].upper() != "X" or "=" not in line:
            entries.append(line)
            continue
        name, (drain, gate, source, body), model, params = parse_device(line, number)
        count += 1
        key = (model, frozenset((drain, source)), gate, body, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0, "area": {}, "perimeter": {}}
            entries.append(key)
        group = groups[key]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + params[area]
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + params[perimeter]
    if count == 0:
        raise FoldError("no transistor in the netlist")

    lines = []
    for entry in entries:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, _, gate, body, width, length = entry
        group = groups[entry]
        drain, source, fingers = group["drain"], group["source"], group["fingers"]
        # A device with drain and source on one net (a dummy) has both areas on it
        share = 2.0 if drain == source else 1.0
        ad = group["area"][drain] / share
        as_ = group["area"][source] / share
        pd = group["perimeter"][drain] / share
        ps = group["perimeter"][source] / share
        lines.append(f"{group['name']} {drain} {gate} {source} {body} {model} ad={ad:.6g} pd={pd:.6g} "
                     f"as={as_:.6g} ps={ps:.6g} w={width * fingers:.6g} l={length:.6g} nf={fingers}")
    return "\n".join(lines) + "\n", count, len(groups)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text(encoding="utf-8")
        folded, before, after = fold(text)
    except (OSError, UnicodeDecodeError, FoldError) as exc:
        print(f"fold_fingers: {source}: {exc}", file=sys.stderr)
        return 1
    target.write_text(folded, encoding="utf-8")
    print(f"fold_fingers: {before} transistors folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
