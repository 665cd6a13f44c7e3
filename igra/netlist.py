"""SPICE/CDL subcircuit reader, flattener and writer.

Reads `.subckt` blocks with `+` continuation lines, `*` and `$` comments, and the nested `PM_…`
parasitic subcircuits of Calibre-extracted files. Writes subcircuits back adapted for ngspice's OSDI
BSIM-CMG: instance names start with N and `W=` is dropped (the fin count sets the width).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class NetlistError(ValueError):
    """A netlist could not be read; the message names the file and line."""


def spice_number(text: str) -> float:
    """Value of a SPICE number such as `0.0041f`, `20n`, `1.5meg`."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    """One element line: a MOSFET (M), resistor (R), capacitor (C) or subcircuit instance (X)."""

    kind: str                  # element letter: M, R, C or X
    name: str
    nodes: tuple[str, ...]
    model: str = ""            # MOS model or instantiated subcircuit
    value: float = 0.0         # R in ohm, C in farad
    params: tuple[tuple[str, str], ...] = ()

    def param(self, key: str, default: str | None = None) -> str | None:
        for k, v in self.params:
            if k.lower() == key.lower():
                return v
        return default

    def with_param(self, key: str, value: str) -> "Device":
        params = tuple((k, value if k.lower() == key.lower() else v) for k, v in self.params)
        return replace(self, params=params)

    # MOSFET terminals
    @property
    def drain(self) -> str: return self.nodes[0]
    @property
    def gate(self) -> str: return self.nodes[1]
    @property
    def source(self) -> str: return self.nodes[2]
    @property
    def bulk(self) -> str: return self.nodes[3]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)


@dataclass
class Netlist:
    """All subcircuits of one file, by name as written."""

    path: Path
    subckts: dict[str, Subckt]

    def __contains__(self, name: str) -> bool:
        return name in self.subckts

    def __getitem__(self, name: str) -> Subckt:
        return self.subckts[name]

    def cells(self) -> list[str]:
        """Subcircuits not instantiated by any other one (the standard cells, not the PM_ nets)."""
        used = {d.model for s in self.subckts.values() for d in s.devices if d.kind == "X"}
        return [n for n in self.subckts if n not in used]

    def dependencies(self, name: str) -> list[str]:
        """`name` and every subcircuit it instantiates, callees first."""
        order: list[str] = []

        def visit(n: str) -> None:
            if n in order:
                return
            if n not in self.subckts:
                raise NetlistError(f"{self.path}: subcircuit {n!r} is instantiated but not defined")
            for d in self.subckts[n].devices:
                if d.kind == "X":
                    visit(d.model)
            order.append(n)

        visit(name)
        return order

    def flatten(self, name: str) -> list[Device]:
        """The devices of `name` with every instance expanded; inner nets named `inst/net`."""
        sub = self.subckts[name]
        out: list[Device] = []
        for d in sub.devices:
            if d.kind != "X":
                out.append(d)
                continue
            inner = self.subckts[d.model]
            if len(inner.ports) != len(d.nodes):
                raise NetlistError(f"{d.name}: {len(d.nodes)} nodes for {len(inner.ports)} ports of {d.model}")
            mapping = {p.lower(): n for p, n in zip(inner.ports, d.nodes)}
            for e in self.flatten(d.model):
                nodes = tuple(mapping.get(n.lower(), f"{d.name}/{n}") for n in e.nodes)
                out.append(replace(e, name=f"{d.name}/{e.name}", nodes=nodes))
        return out

    def spice_text(self, name: str, osdi: bool = True) -> str:
        """SPICE text of `name` and its callees, adapted for the OSDI model when `osdi` is set."""
        return "\n".join(write_subckt(self.subckts[n], osdi) for n in self.dependencies(name))


def _logical_lines(path: Path, text: str, first: int = 1):
    """Yield (line number, text) with comments removed and continuations joined; `first`: the number of
    the text's first line in its file."""
    current, start = None, 0
    for no, raw in enumerate(text.splitlines(), first):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{no}: continuation line with nothing to continue")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = stripped, no
    if current is not None:
        yield start, current


# positional words (nodes, then model or value) of each element kind Igra reads; X: its nodes and subcircuit
_POSITIONAL = {"M": 5, "R": 3, "C": 3}


def _device(path: Path, no: int, words: list[str]) -> Device:
    name, kind = words[0], words[0][0].upper()
    positional = [w for w in words[1:] if "=" not in w]
    params = tuple(tuple(w.split("=", 1)) for w in words[1:] if "=" in w)
    if kind not in "MRCX":
        raise NetlistError(f"{path}:{no}: element kind {kind!r} is not supported ({words[0]})")
    want = _POSITIONAL.get(kind)
    if (want is not None and len(positional) != want) or (kind == "X" and len(positional) < 2):
        raise NetlistError(f"{path}:{no}: element {name} has {len(positional)} nodes and model/value words, "
                           f"{kind} takes {want or 'at least 2'}: {' '.join(words)!r}")
    if any(not k or not v for k, v in params):
        raise NetlistError(f"{path}:{no}: element {name} has a parameter without a name or value: {' '.join(words)!r}")
    try:
        if kind == "M":
            return Device(kind, name, tuple(positional[:4]), model=positional[4], params=params)
        if kind in "RC":
            return Device(kind, name, tuple(positional[:2]), value=spice_number(positional[2]), params=params)
        return Device(kind, name, tuple(positional[:-1]), model=positional[-1], params=params)
    except ValueError as exc:
        raise NetlistError(f"{path}:{no}: cannot read element {' '.join(words)!r}: {exc}") from None


def parse(text: str, path: Path | str = "<text>", first: int = 1) -> Netlist:
    """Read every `.subckt … .ends` block of a SPICE or CDL file. Outside the blocks only comments and
    `.end` may stand; inside them, elements (M, R, C, X). Anything else raises NetlistError naming the
    file and line (`first`: the number of the text's first line in the file): a card Igra does not read
    would change the circuit unseen."""
    path = Path(path)
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    ended = False
    for no, line in _logical_lines(path, text, first):
        words = line.split()
        head = words[0].lower()
        if ended:
            raise NetlistError(f"{path}:{no}: a line after .end: {line!r}")
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{no}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{no}: .subckt without a name")
            if any("=" in w for w in words[2:]):
                raise NetlistError(f"{path}:{no}: .subckt {words[1]} has parameters, which Igra does not read: "
                                   f"{line!r}")
            if words[1] in subckts:
                raise NetlistError(f"{path}:{no}: .subckt {words[1]} is defined twice")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{no}: .ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != current.name):
                raise NetlistError(f"{path}:{no}: {line!r} does not end .subckt {current.name}")
            subckts[current.name] = current
            current = None
        elif head == ".end" and current is None:
            ended = True
        elif head.startswith(".") and current is not None:
            raise NetlistError(f"{path}:{no}: {words[0]} inside .subckt {current.name}: a card Igra does not read")
        elif current is None:
            raise _outside(path, no, words)
        else:
            current.devices.append(_device(path, no, words))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return Netlist(path, subckts)


def _outside(path: Path, no: int, words: list[str]) -> NetlistError:
    if words[0].startswith("."):
        return NetlistError(f"{path}:{no}: {words[0]} outside any .subckt: a card Igra does not read")
    return NetlistError(f"{path}:{no}: element {words[0]} outside any .subckt")


def _text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc}") from None


def read(path: Path | str) -> Netlist:
    path = Path(path)
    return parse(_text(path), path)


_START = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.I | re.M)
_END = re.compile(r"^[ \t]*\.ends\b.*$", re.I | re.M)


@lru_cache(maxsize=8)
def index(path: Path) -> tuple[str, dict[str, tuple[int, int, int]]]:
    """A file's text and where each `.subckt` block starts and ends (offsets) and its first line, without
    parsing the blocks. Between the blocks only comments and a last `.end` may stand (else NetlistError)."""
    text = _text(path)
    blocks, done, line, counted, ended = {}, 0, 1, 0, None

    def line_at(offset: int) -> int:
        nonlocal line, counted
        if offset < counted:
            return 1 + text.count("\n", 0, offset)
        line += text.count("\n", counted, offset)
        counted = offset
        return line

    def outside(start: int, stop: int) -> None:
        """Only comments (and `.end`, after the last block) between two blocks."""
        nonlocal ended
        for no, card in _logical_lines(path, text[start:stop], line_at(start)):
            if ended is None and card.split()[0].lower() == ".end":
                ended = no
            else:
                raise _outside(path, no, card.split())

    for m in _START.finditer(text):
        if m.start() < done:
            raise NetlistError(f"{path}:{line_at(m.start())}: .subckt {m.group(1)} inside the .subckt before it")
        outside(done, m.start())
        if ended is not None:
            raise NetlistError(f"{path}:{line_at(m.start())}: .subckt {m.group(1)} after .end (line {ended})")
        end = _END.search(text, m.end())
        if end is None:
            raise NetlistError(f"{path}: .subckt {m.group(1)} has no .ends")
        if m.group(1) in blocks:
            raise NetlistError(f"{path}:{line_at(m.start())}: .subckt {m.group(1)} is defined twice")
        blocks[m.group(1)] = (m.start(), end.end(), line_at(m.start()))
        done = end.end()
    if not blocks:
        raise NetlistError(f"{path}: no .subckt found")
    outside(done, len(text))
    return text, blocks


def read_cell(path: Path | str, name: str) -> Netlist:
    """Only `name` and the subcircuits it instantiates: fast on the large extracted files."""
    path = Path(path)
    text, blocks = index(path)
    subckts: dict[str, Subckt] = {}
    todo = [name]
    while todo:
        n = todo.pop()
        if n in subckts:
            continue
        if n not in blocks:
            raise NetlistError(f"{path}: no subcircuit {n!r}")
        start, end, first = blocks[n]
        sub = parse(text[start:end], path, first).subckts[n]
        subckts[n] = sub
        todo += [d.model for d in sub.devices if d.kind == "X"]
    return Netlist(path, subckts)


def write_subckt(sub: Subckt, osdi: bool = True) -> str:
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        params = [(k, v) for k, v in d.params if not (osdi and d.kind == "M" and k.lower() == "w")]
        p = " ".join(f"{k}={v}" for k, v in params)
        if d.kind == "M":
            name = "N" + d.name if osdi else d.name
            lines.append(f"{name} {' '.join(d.nodes)} {d.model} {p}".rstrip())
        elif d.kind in "RC":
            lines.append(f"{d.name} {' '.join(d.nodes)} {d.value:.6g} {p}".rstrip())
        else:
            lines.append(f"{d.name} {' '.join(d.nodes)} {d.model} {p}".rstrip())
    lines.append(".ends")
    return "\n".join(lines)
