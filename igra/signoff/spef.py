"""SPEF (IEEE 1481) as the flow's extraction writes it: the wires of each net, and the same file scaled.

`read` gives each net's resistors and capacitors with its nodes named as OpenSTA names pins
(`instance/PIN`, a port by its name; an inner node `net:index`), in ohms and farads. A coupling
capacitor is listed in the D_NET of each net it touches; read here it stands between this net's node
and the other net's, and a deck grounds it on this net's side, as OpenSTA reads a SPEF (coupling
factor 1). `scaled` writes the same SPEF with the capacitances and resistances of every net, or of
chosen nets, multiplied: the wire cases of RC corners ("Effect on One Path"), and planted faults.
"""
from __future__ import annotations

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


def _sections(text: str) -> tuple[dict[str, str], dict[str, float], list[str]]:
    """(name map, units, the D_NET blocks) of a SPEF text."""
    units = {}
    for key in ("C_UNIT", "R_UNIT"):
        m = re.search(rf"^\*{key}\s+(\S+)\s+(\S+)", text, re.M)
        if not m or m.group(2).upper() not in _UNITS:
            raise SpefError(f"SPEF without a known *{key}")
        units[key] = float(m.group(1)) * _UNITS[m.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)", text, re.M | re.S)
    if block:
        names = {m.group(1): _unescape(m.group(2)) for m in re.finditer(r"^(\*\d+)\s+(\S+)", block.group(1), re.M)}
    return names, units, re.findall(r"^\*D_NET .*?^\*END\s*$", text, re.M | re.S)


def read(text: str) -> dict[str, Net]:
    """Every net of a SPEF text, by name."""
    names, units, blocks = _sections(text)

    def node(token: str) -> str:
        head, sep, tail = token.partition(":")
        head = names.get(head, _unescape(head))
        if not sep:
            return head                              # a port
        return f"{head}:{tail}" if tail.isdigit() else f"{head}/{_unescape(tail)}"

    nets = {}
    for b in blocks:
        head = b.split("\n", 1)[0].split()
        name = names.get(head[1], _unescape(head[1]))
        part = lambda key: re.search(rf"^\*{key}\s*$(.*?)(?=^\*(?:CONN|CAP|RES|END)\b)", b, re.M | re.S)
        pins, caps, res = [], [], []
        if (conn := part("CONN")):
            pins = [(node(m.group(2)), m.group(1), m.group(3))
                    for m in re.finditer(r"^\*([IP])\s+(\S+)\s+([IOB])", conn.group(1), re.M)]
        if (cap := part("CAP")):
            for line in cap.group(1).split("\n"):
                w = line.split()
                if len(w) == 3:
                    caps.append((node(w[1]), None, float(w[2]) * units["C_UNIT"]))
                elif len(w) == 4:
                    caps.append((node(w[1]), node(w[2]), float(w[3]) * units["C_UNIT"]))
        if (r := part("RES")):
            res = [(node(w[1]), node(w[2]), float(w[3]) * units["R_UNIT"])
                   for w in (line.split() for line in r.group(1).split("\n")) if len(w) == 4]
        nets[name] = Net(name, float(head[2]) * units["C_UNIT"], tuple(pins), tuple(caps), tuple(res))
    if not nets:
        raise SpefError("SPEF without a D_NET")
    return nets


def scaled(text: str, c: float = 1.0, r: float = 1.0, nets: set[str] | None = None) -> str:
    """The same SPEF with every capacitance (the D_NET totals too) times `c` and every resistance times
    `r`, in every net or in the nets named in `nets`."""
    names, _, _ = _sections(text)
    out, factor, section = [], None, None
    for line in text.split("\n"):
        w = line.split()
        if w and w[0] == "*D_NET":
            factor = nets is None or names.get(w[1], _unescape(w[1])) in nets
            section = None
            if factor:
                line = f"*D_NET {w[1]} {float(w[2]) * c:.6g}"
        elif w and w[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = w[0]
        elif factor and section == "*CAP" and len(w) in (3, 4):
            line = " ".join(w[:-1] + [f"{float(w[-1]) * c:.6g}"])
        elif factor and section == "*RES" and len(w) == 4:
            line = " ".join(w[:-1] + [f"{float(w[-1]) * r:.6g}"])
        out.append(line)
    return "\n".join(out)
