"""SPEF (IEEE 1481) as the flow's extraction writes it: the wires of each net, and the same file scaled.

`read` gives each net's resistors and capacitors with its nodes named as OpenSTA names pins
(`instance/PIN`, a port by its name; an inner node `net:index`), in ohms and farads. A coupling
capacitor is listed in the D_NET of each net it touches; read here it stands between this net's node
and the other net's, and a deck grounds it on this net's side, as OpenSTA reads a SPEF (coupling
factor 1). `scaled` writes the same SPEF with the capacitances and resistances of every net, or of
chosen nets, multiplied: the wire cases of RC corners ("Effect on One Path"), and planted faults.
Both read the text line by line and raise SpefError on a line they do not understand, naming the source
and the line.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
          "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    total: float                                    # F: every capacitance the D_NET line sums
    pins: tuple[tuple[str, str, str], ...]          # (node, "I" instance pin / "P" port, direction I/O/B)
    capacitors: tuple[tuple[str, str | None, float], ...]   # (node, the other net's node or None, F)
    resistors: tuple[tuple[str, str, float], ...]   # (node, node, ohm)

    @property
    def nodes(self) -> list[str]:
        """Every node of this net (pins, then inner nodes), each once."""
        seen = dict.fromkeys(n for n, _, _ in self.pins)
        for a, b, _ in self.resistors:
            seen.update(dict.fromkeys((a, b)))
        for a, other, _ in self.capacitors:
            seen.setdefault(a)
        return list(seen)


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


# header keywords: those Igra reads (units, the delimiters its names assume) and those it passes over
_HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
           "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
_DELIMITERS = {"*DIVIDER": "/", "*DELIMITER": ":"}
# sections of one entry a line before the nets; the sections of a D_NET
_LISTS = ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS")
_NET_SECTIONS = ("*CONN", "*CAP", "*RES")


@dataclass(frozen=True)
class _Line:
    """One line of a SPEF as the reader understood it."""
    no: int
    words: list[str]
    kind: str        # "d_net", "conn", "cap", "res", "end", or "" (header, list entry, section keyword, blank)


def _number(words: list[str], k: int, what: str, where: str) -> float:
    try:
        value = float(words[k])
    except ValueError:
        raise SpefError(f"{where}: {what} {words[k]!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{where}: {what} is {words[k]}")
    return value


def _parse(text: str, source: str) -> tuple[dict[str, str], dict[str, float], list[_Line]]:
    """(name map, units, every line) of a SPEF text, each line understood or SpefError naming it."""
    names, units, lines = {}, {}, []
    section, net, seen = "header", None, set()     # section: header, a list, "*D_NET" or a D_NET section
    listed, nets_begun = set(), False
    for no, raw in enumerate(text.split("\n"), 1):
        words = raw.split()
        where = f"{source}:{no}: {raw.strip()!r}"
        kind = ""
        if not words or words[0].startswith("//"):
            pass
        elif words[0] in _HEADER:
            if section != "header":
                raise SpefError(f"{where}: a header line after the header")
            if words[0] in ("*C_UNIT", "*R_UNIT"):
                if len(words) != 3 or words[2].upper() not in _UNITS:
                    raise SpefError(f"{where}: not a unit Igra reads ({words[0]} <number> "
                                    f"{'/'.join(u for u in _UNITS)})")
                units[words[0][1:]] = _number(words, 1, words[0], where) * _UNITS[words[2].upper()]
            elif words[0] in _DELIMITERS and words[1:] != [_DELIMITERS[words[0]]]:
                raise SpefError(f"{where}: Igra reads names with {words[0]} {_DELIMITERS[words[0]]} only")
        elif words[0] in _LISTS:
            if nets_begun or words[0] in listed:
                raise SpefError(f"{where}: {words[0]} " + ("a second time" if words[0] in listed else "after a net"))
            section = words[0]
            listed.add(section)
            if words[0] in ("*NAME_MAP", "*PORTS") and len(words) > 1:
                raise SpefError(f"{where}: {words[0]} takes its entries on the lines after it")
        elif words[0] == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {net[1]} (line {net[0]}) has no *END")
            missing = [k for k in ("C_UNIT", "R_UNIT") if k not in units]
            if missing:
                raise SpefError(f"{where}: a net before the *{' and *'.join(missing)} line")
            if len(words) != 3:
                raise SpefError(f"{where}: *D_NET takes a net and its total capacitance")
            _number(words, 2, "the total capacitance", where)
            section, net, seen, kind, nets_begun = "*D_NET", (no, words[1]), set(), "d_net", True
        elif words[0] in _NET_SECTIONS and len(words) == 1 and net is not None and words[0] not in seen:
            section = words[0]
            seen.add(section)
        elif words[0] == "*END" and len(words) == 1 and net is not None:
            section, net, kind = "", None, "end"
        elif section == "*NAME_MAP" and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = _unescape(words[1])
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B") and not words[0].startswith("*"):
            pass
        elif section in ("*POWER_NETS", "*GROUND_NETS") and not words[0].startswith("*"):
            pass
        elif section == "*CONN" and words[0] in ("*I", "*P") and len(words) >= 3 and words[2] in ("I", "O", "B"):
            kind = "conn"
        elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            _number(words, -1, "the capacitance", where)
            kind = "cap"
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            _number(words, -1, "the resistance", where)
            kind = "res"
        else:
            inside = f" in {section}" + (f" of *D_NET {net[1]}" if net and section != "*D_NET" else "") \
                if section != "header" else " in the header"
            raise SpefError(f"{where}: not a line Igra reads{inside}")
        lines.append(_Line(no, words, kind))
    if net is not None:
        raise SpefError(f"{source}: *D_NET {net[1]} (line {net[0]}) has no *END")
    for key in ("C_UNIT", "R_UNIT"):
        if key not in units:
            raise SpefError(f"{source}: no *{key} line")
    if not any(line.kind == "d_net" for line in lines):
        raise SpefError(f"{source}: no *D_NET")
    return names, units, lines


def read(text: str, source: str = "SPEF") -> dict[str, Net]:
    """Every net of a SPEF text, by name. A line the reader does not understand (an unknown section or
    keyword, a row with another word count, a value that is no finite number, a D_NET without *END, a
    name-map index without its entry) raises SpefError naming `source` and the line."""
    names, units, lines = _parse(text, source)

    def node(token: str, no: int) -> str:
        head, sep, tail = token.partition(":")
        if re.fullmatch(r"\*\d+", head) and head not in names:
            raise SpefError(f"{source}:{no}: {head} is not in the *NAME_MAP")
        head = names.get(head, _unescape(head))
        if not sep:
            return head                              # a port
        return f"{head}:{tail}" if tail.isdigit() else f"{head}/{_unescape(tail)}"

    nets = {}
    for line in lines:
        w, no = line.words, line.no
        if line.kind == "d_net":
            name = node(w[1], no)
            if name in nets:
                raise SpefError(f"{source}:{no}: a second *D_NET of {name}")
            total, pins, caps, res = float(w[2]) * units["C_UNIT"], [], [], []
        elif line.kind == "conn":
            pins.append((node(w[1], no), w[0][1], w[2]))
        elif line.kind == "cap":
            caps.append((node(w[1], no), node(w[2], no) if len(w) == 4 else None, float(w[-1]) * units["C_UNIT"]))
        elif line.kind == "res":
            res.append((node(w[1], no), node(w[2], no), float(w[3]) * units["R_UNIT"]))
        elif line.kind == "end":
            nets[name] = Net(name, total, tuple(pins), tuple(caps), tuple(res))
    return nets


def scaled(text: str, c: float = 1.0, r: float = 1.0, nets: set[str] | None = None, source: str = "SPEF") -> str:
    """The same SPEF with every capacitance (the D_NET totals too) times `c` and every resistance times
    `r`, in every net or in the nets named in `nets`. The text is read first (`read`'s SpefError)."""
    read(text, source)
    names, _, lines = _parse(text, source)
    out, factor = text.split("\n"), False
    for line in lines:
        w = line.words
        if line.kind == "d_net":
            factor = nets is None or names.get(w[1], _unescape(w[1])) in nets
            if factor:
                out[line.no - 1] = f"*D_NET {w[1]} {float(w[2]) * c:.6g}"
        elif factor and line.kind == "cap":
            out[line.no - 1] = " ".join(w[:-1] + [f"{float(w[-1]) * c:.6g}"])
        elif factor and line.kind == "res":
            out[line.no - 1] = " ".join(w[:-1] + [f"{float(w[-1]) * r:.6g}"])
    return "\n".join(out)
