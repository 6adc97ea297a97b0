"""Junction pairs of every sky130 MOSFET in a subcircuit netlist.

Reads SPICE subcircuit files (``.subckt``/``.ends``, ``.include`` relative to
the including file, ``+`` continuation lines, ``*`` and inline ``$``/``;``
comments), flattens the hierarchy below a top subcircuit placed as one
instance (for example ``abarect`` as ``xdut``) and names every net as
ngspice names its vector: node ``wellp`` of instance ``xcore`` inside
``xdut`` is ``xdut.xcore.wellp``; a port of the top subcircuit is the bench
net it is connected to; ``0`` and ``gnd`` are ground, ``0``.

Devices are instances (``X``) or elements (``M``) of ``sky130_fd_pr__pfet_*``
and ``sky130_fd_pr__nfet_*`` models with terminals d g s b. Their junctions,
as ``(anode, cathode)``:

* PMOS: source and drain (p+) over the n-well, the body node:
  ``(s, b)`` and ``(d, b)``;
* NMOS: the p body (substrate, ``0`` when tied to ground) over the source
  and drain (n+): ``(b, d)`` and ``(b, s)``.

A pair whose two sides are the same net cannot be biased and is left out.

Command line::

    python3 -m measure.junctions FILE... --top abarect --inst xdut \\
        (--nets NET... | --deck DECK) [-o PAIRS] [--check PAIRS]

prints each device found, writes the pairs file with ``-o``, and with
``--check`` lists the devices whose pairs the given file lacks (exit 1 if any).
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .data import read_pairs
from .errors import MeasureError

FET_MODEL = re.compile(r"^sky130_fd_pr__(?:[a-z0-9]+_)*?([pn])fet_")
PDK_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    model: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    where: str
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict[str, Subckt] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    globals: set[str] = field(default_factory=set)
    files: list[Path] = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    """One MOSFET of the flattened netlist, with its nets resolved."""

    path: str
    kind: str  # "pfet" or "nfet"
    model: str
    d: str
    g: str
    s: str
    b: str

    def pairs(self) -> list[tuple[str, str]]:
        """Its junctions as (anode, cathode), same-net pairs left out."""
        if self.kind == "pfet":
            candidates = [(self.s, self.b), (self.d, self.b)]
        else:
            candidates = [(self.b, self.d), (self.b, self.s)]
        out = []
        for pair in candidates:
            if pair[0] != pair[1] and pair not in out:
                out.append(pair)
        return out

    def describe(self) -> str:
        return (f"{self.kind} {self.path} {self.model} "
                f"d={self.d} g={self.g} s={self.s} b={self.b}")


def _strip_comment(line: str) -> str:
    line = re.sub(r"(^|\s)\$.*$", "", line)
    return line.split(";", 1)[0]


def _tokens(line: str) -> list[str]:
    """Whitespace tokens; ``k = v`` is joined to ``k=v``; braces and quotes stay whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens: list[str] = []
    cur: list[str] = []
    depth = 0
    quote = ""
    for ch in line:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = ""
            continue
        if ch in "'\"":
            quote = ch
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif ch.isspace() and depth <= 0:
            if cur:
                tokens.append("".join(cur))
                cur = []
            continue
        cur.append(ch)
    if cur:
        tokens.append("".join(cur))
    return tokens


def _logical_lines(path: Path, title: bool = False) -> list[tuple[str, str]]:
    """Lines of one file with continuations joined and comments removed.

    Returns ``(where, text)`` with ``where`` as ``file:line`` of the first
    line. With ``title`` the first line (a deck's title line) is skipped.
    """
    try:
        raw_lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    out: list[tuple[str, str]] = []
    for lineno, raw in enumerate(raw_lines, start=1):
        if title and lineno == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not out:
                raise MeasureError(f"{path}:{lineno}: continuation line with nothing to continue")
            where, prev = out[-1]
            out[-1] = (where, f"{prev} {text[1:].strip()}")
            continue
        if text:
            out.append((f"{path}:{lineno}", text))
    return out


def _instance(where: str, tokens: list[str]) -> Instance:
    words = [t for t in tokens if "=" not in t and t != "params:"]
    first = words[0]
    if first[0] == "m":
        if len(words) < 6:
            raise MeasureError(f"{where}: MOSFET {first} needs d g s b and a model")
        return Instance(first, tuple(words[1:5]), words[5], where)
    if len(words) < 2:
        raise MeasureError(f"{where}: instance {first} names no subcircuit")
    return Instance(first, tuple(words[1:-1]), words[-1], where)


def parse(paths, follow_includes: bool = True, title: bool = False) -> Netlist:
    """Parse netlist files into subcircuit definitions and top-level instances.

    A file reached twice (listed and also included) is read once. A
    subcircuit defined twice, a ``.ends`` without ``.subckt`` and an
    unterminated ``.subckt`` raise. ``.lib`` lines are not followed. With
    ``title`` the first line of each listed file is a title and is skipped.
    """
    net = Netlist()
    seen: set[Path] = set()

    def read(path: Path, has_title: bool = False) -> None:
        real = path.resolve()
        if real in seen:
            return
        seen.add(real)
        net.files.append(path)
        stack: list[Subckt] = []
        in_control = False
        for where, text in _logical_lines(path, has_title):
            low = text.lower()
            tokens = _tokens(low)
            head = tokens[0]
            if in_control:
                if head == ".endc":
                    in_control = False
                continue
            if head == ".control":
                in_control = True
            elif head == ".end":
                break
            elif head == ".subckt":
                if len(tokens) < 2:
                    raise MeasureError(f"{where}: .subckt without a name")
                ports = []
                for tok in tokens[2:]:
                    if tok == "params:" or "=" in tok:
                        break
                    ports.append(tok)
                sub = Subckt(tokens[1], tuple(ports), where)
                if sub.name in net.subckts:
                    raise MeasureError(
                        f"{where}: subcircuit {sub.name} already defined at "
                        f"{net.subckts[sub.name].where}"
                    )
                net.subckts[sub.name] = sub
                stack.append(sub)
            elif head == ".ends":
                if not stack:
                    raise MeasureError(f"{where}: .ends without .subckt")
                stack.pop()
            elif head in (".include", ".inc"):
                if len(tokens) != 2:
                    raise MeasureError(f"{where}: .include needs one file name")
                name = _tokens(text)[1].strip("'\"")
                if follow_includes:
                    read(path.parent / name)
            elif head == ".global":
                net.globals.update(tokens[1:])
            elif head.startswith("."):
                continue
            elif head[0] in "xm":
                inst = _instance(where, tokens)
                (stack[-1].instances if stack else net.instances).append(inst)
        if stack:
            raise MeasureError(f"{path}: .subckt {stack[-1].name} has no .ends")

    for p in paths:
        read(Path(p), title)
    return net


def _bench_net(name: str) -> str:
    name = name.lower()
    return "0" if name in GROUND else name


def flatten(netlist: Netlist, top: str, inst: str = "xdut",
            nets: list[str] | None = None, drawn: tuple[str, ...] = ()) -> list[Device]:
    """Every MOSFET below ``top`` placed as instance ``inst``.

    ``nets`` are the bench nets on the top ports, in port order; without
    them each port is taken to be on the bench net of its own name.
    Below an instance of a subcircuit named in ``drawn`` the nets take the
    names of its flat extracted netlist, where ``x1/n`` becomes ``x1_n``.
    """
    top = top.lower()
    inst = inst.lower()
    if top not in netlist.subckts:
        files = ", ".join(map(str, netlist.files))
        raise MeasureError(f"subcircuit {top} is not defined in {files}")
    sub = netlist.subckts[top]
    if nets is None:
        nets = list(sub.ports)
    if len(nets) != len(sub.ports):
        raise MeasureError(
            f"{top} has {len(sub.ports)} ports ({' '.join(sub.ports)}), given {len(nets)} nets"
        )
    conn = {port: _bench_net(n) for port, n in zip(sub.ports, nets)}
    devices: list[Device] = []
    drawn_names = {d.lower() for d in drawn}
    _expand(netlist, sub, inst, conn, devices, (top,), drawn_names,
            "drawn" if top in drawn_names else "plain")
    return devices


def _expand(netlist: Netlist, sub: Subckt, path: str, conn: dict[str, str],
            devices: list[Device], stack: tuple[str, ...], drawn: set[str],
            mode: str = "plain") -> None:
    # Nets of a drawn cell keep their own names, and its extraction joins the
    # hierarchy below it with underscores.
    sep = "_" if mode == "flat" else "."

    def net(node: str) -> str:
        if node in conn:
            return conn[node]
        if node in GROUND:
            return "0"
        if node in netlist.globals:
            return node
        return f"{path}{sep}{node}"

    for inst in sub.instances:
        ipath = f"{path}{sep}{inst.name}"
        fet = FET_MODEL.match(inst.model)
        if fet:
            if len(inst.nodes) != 4:
                raise MeasureError(f"{inst.where}: {inst.name} needs 4 nodes (d g s b), "
                                   f"has {len(inst.nodes)}")
            d, g, s, b = (net(n) for n in inst.nodes)
            kind = "pfet" if fet.group(1) == "p" else "nfet"
            devices.append(Device(ipath, kind, inst.model, d, g, s, b))
        elif inst.model.startswith(PDK_PREFIX) or inst.name[0] == "m":
            continue
        elif inst.model in netlist.subckts:
            child = netlist.subckts[inst.model]
            if child.name in stack:
                raise MeasureError(f"{inst.where}: {child.name} instantiates itself")
            if len(inst.nodes) != len(child.ports):
                raise MeasureError(
                    f"{inst.where}: {inst.name} gives {len(inst.nodes)} nodes to "
                    f"{child.name}, which has {len(child.ports)} ports"
                )
            child_conn = {p: net(n) for p, n in zip(child.ports, inst.nodes)}
            child_mode = ("flat" if mode != "plain"
                          else "drawn" if child.name in drawn else "plain")
            _expand(netlist, child, ipath, child_conn, devices, stack + (child.name,), drawn,
                    child_mode)
        else:
            raise MeasureError(f"{inst.where}: {inst.name} uses undefined subcircuit {inst.model}")


def junction_pairs(devices: list[Device]) -> list[tuple[str, str]]:
    """Distinct pairs of all devices, in device order."""
    out: list[tuple[str, str]] = []
    seen: set[tuple[str, str]] = set()
    for dev in devices:
        for pair in dev.pairs():
            if pair not in seen:
                seen.add(pair)
                out.append(pair)
    return out


def uncovered(devices: list[Device], pairs) -> list[Device]:
    """Devices with at least one junction that ``pairs`` does not hold."""
    have = {(a.lower(), c.lower()) for a, c in pairs}
    return [d for d in devices if any(p not in have for p in d.pairs())]


def write_pairs(path: str | Path, pairs: list[tuple[str, str]], title: str = "") -> None:
    if not pairs:
        raise MeasureError("no junction pairs to write")
    lines = [f"# junction pairs ANODE CATHODE{': ' + title if title else ''}, "
             "written by python3 -m measure.junctions"]
    lines += [f"{a} {c}" for a, c in pairs]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_saves(path: str | Path, pairs: list[tuple[str, str]]) -> None:
    """An ngspice include that saves every net named in the pairs."""
    nets = sorted({n for pair in pairs for n in pair if n != "0"})
    if not nets:
        raise MeasureError("no junction nets to save")
    lines = ["* junction nets, written by python3 -m measure.junctions"]
    lines += [f".save v({net})" for net in nets]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def deck_nets(deck: str | Path, inst: str, top: str) -> list[str]:
    """Nets on instance ``inst`` of ``top`` in a bench deck (its own lines only)."""
    inst = inst.lower()
    found = [i for i in parse([deck], follow_includes=False, title=True).instances
             if i.name == inst]
    if not found:
        raise MeasureError(f"{deck}: no instance {inst}")
    if found[0].model != top.lower():
        raise MeasureError(f"{found[0].where}: {inst} is a {found[0].model}, not {top.lower()}")
    return list(found[0].nodes)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m measure.junctions",
        description="List the MOSFETs below a top subcircuit and write their junction pairs.",
    )
    ap.add_argument("files", nargs="+", help="netlist files with the subcircuits")
    ap.add_argument("--top", required=True, help="top subcircuit, e.g. abarect")
    ap.add_argument("--inst", default="xdut", help="instance name of the top (default xdut)")
    how = ap.add_mutually_exclusive_group()
    how.add_argument("--nets", nargs="+", help="bench nets on the top ports, in port order")
    how.add_argument("--deck", help="bench deck holding the instance line of the top")
    ap.add_argument("-o", "--output", help="write the pairs file here")
    ap.add_argument("--save", help="write an ngspice include that saves every junction net")
    ap.add_argument("--check", help="pairs file to hold against the devices")
    ap.add_argument("--drawn", nargs="+", default=[],
                    help="subcircuits simulated from their flat extracted netlist")
    args = ap.parse_args(argv)
    try:
        netlist = parse(args.files)
        nets = deck_nets(args.deck, args.inst, args.top) if args.deck else args.nets
        devices = flatten(netlist, args.top, args.inst, nets, tuple(args.drawn))
        if not devices:
            raise MeasureError(f"no MOSFET found below {args.top}")
        for dev in devices:
            print(dev.describe())
        if args.output:
            title = f"{args.top.lower()} as {args.inst.lower()}"
            write_pairs(args.output, junction_pairs(devices), title)
        if args.save:
            write_saves(args.save, junction_pairs(devices))
        if args.check:
            have = set(read_pairs(args.check))
            missing = uncovered(devices, have)
            for dev in missing:
                lacking = [p for p in dev.pairs() if p not in have]
                print(f"uncovered {dev.path}: " + ", ".join(f"{a} {c}" for a, c in lacking),
                      file=sys.stderr)
            if missing:
                return 1
    except MeasureError as exc:
        print(f"junctions: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
