"""The sign-off spec (spec/signoff.toml): constraints per design, limits, derates and scenes.

The SDC of each design is written from it; `sdc_differences` compares an SDC as a tool holds it (its
own write_sdc) with the spec, so that a value lost or changed on the way, or a constraint the spec does
not describe, is a failure, not a surprise.
"""
from __future__ import annotations

import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .repository import FLOWS, SPEC as SPEC_FOLDER
from .bounds import bound

SPEC = SPEC_FOLDER / "signoff.toml"
CHECKS = ("setup", "hold")
TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("igra.signoff", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                               keep_trailing_newline=True)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Scene:
    name: str
    library: str             # the library corner: TT, FF or SS
    rc_corner: str           # typical, RCworst, RCbest, ... (RC corners, "The Four Corners")
    signs_off: tuple[str, ...]   # the checks this scene signs off (reference documents)


@dataclass(frozen=True)
class Design:
    name: str
    verilog: Path
    top: str
    clock_port: str
    period: float
    uncertainty_setup: float
    uncertainty_hold: float
    input_delay: float
    output_delay: float
    input_transition: float
    output_load: float
    must_meet: dict[str, tuple[str, ...]]   # scene → checks that must have at least min_slack


@dataclass(frozen=True)
class WireCase:
    name: str
    c: float          # every capacitance times this
    r: float          # every resistance times this


@dataclass(frozen=True)
class Spec:
    path: Path
    platform: str
    die_area: tuple[float, ...]
    core_area: tuple[float, ...]
    dont_use: tuple[str, ...]
    max_transition: float
    max_capacitance: float
    min_slack: float
    derate_early: float
    derate_late: float
    rc_corners: dict[str, str]    # RC corner → the extraction rules that stand for it
    scenes: tuple[Scene, ...]
    designs: dict[str, Design]
    wire_design: str                 # the design of the wire experiment (RC corners, "Effect on One Path")
    wire_cases: tuple[WireCase, ...]


def _number(value, positive: bool = False) -> bool:
    """A finite number (positive, if asked); a Boolean or a string is none."""
    return (not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
            and (value > 0 or not positive))


class _Raw:
    """The values of one table of the spec by their dotted key (`limits.max_transition`), `prefix` the
    table's own key. A value missing, of another type than the spec's, not a finite (or positive) number,
    or a key the spec does not have, raises SpecError naming the file and the key."""

    def __init__(self, path: Path, raw, prefix: str = ""):
        self.path, self.raw, self.prefix = path, raw, prefix

    def name(self, key: str) -> str:
        return ".".join(k for k in (self.prefix, key) if k)

    def error(self, key: str, what: str) -> SpecError:
        return SpecError(f"{self.path}: {self.name(key)} {what}")

    def at(self, key: str):
        value = self.raw
        for k in key.split(".") if key else ():
            if not isinstance(value, dict) or k not in value:
                raise self.error(key, "is missing")
            value = value[k]
        return value

    def table(self, key: str, known: tuple[str, ...] | None = None) -> dict:
        """A table that is not empty; with `known`, every key of it must be one of them."""
        value = self.at(key)
        if not isinstance(value, dict) or not value:
            raise self.error(key, f"is {value!r}, not a table")
        unknown = sorted(set(value) - set(known or value))
        if unknown:
            raise self.error(f"{key + '.' if key else ''}{unknown[0]}", "is not a key of the sign-off spec")
        return value

    def text(self, key: str) -> str:
        value = self.at(key)
        if not isinstance(value, str) or not value.strip():
            raise self.error(key, f"is {value!r}, not a text")
        return value

    def number(self, key: str, positive: bool = False) -> float:
        value = self.at(key)
        if not _number(value, positive):
            raise self.error(key, f"is {value!r}, not a {'positive' if positive else 'finite'} number")
        return float(value)

    def texts(self, key: str) -> tuple[str, ...]:
        """A list of texts (it may be empty)."""
        value = self.at(key)
        if not isinstance(value, list) or not all(isinstance(v, str) and v.strip() for v in value):
            raise self.error(key, f"is {value!r}, not a list of texts")
        return tuple(value)

    def numbers(self, key: str, count: int) -> tuple[float, ...]:
        value = self.at(key)
        if not isinstance(value, list) or len(value) != count or not all(_number(v) for v in value):
            raise self.error(key, f"is {value!r}, not a list of {count} finite numbers")
        return tuple(float(v) for v in value)

    def tables(self, key: str) -> list["_Raw"]:
        """A list of tables that is not empty, each read with its own key (`key[k]`)."""
        value = self.at(key)
        if not isinstance(value, list) or not value:
            raise self.error(key, f"is {value!r}, not a list of tables")
        return [_Raw(self.path, v, f"{self.name(key)}[{k}]") for k, v in enumerate(value)]


SECTIONS = ("rc_corners", "flow", "limits", "derate", "scenes", "wire_experiment", "designs")
DESIGN_KEYS = ("verilog", "top", "clock_port", "period", "uncertainty_setup", "uncertainty_hold", "input_delay",
               "output_delay", "input_transition", "output_load", "must_meet")


def load(path: Path = SPEC) -> Spec:
    """spec/signoff.toml. A file that does not read, a section or key missing or renamed, a key the spec
    does not have, a value of the wrong type or a number that is not finite (or, for a period, a limit, a
    derate or a wire factor, not positive) is a SpecError naming the file and the key; so is a scene,
    check or design named where there is none."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{path}: cannot read the sign-off spec: {type(exc).__name__}: {exc}") from None
    r = _Raw(path, raw)
    r.table("", SECTIONS)
    for section, keys in (("flow", ("platform", "die_area", "core_area", "dont_use")),
                          ("limits", ("max_transition", "max_capacitance", "min_slack")),
                          ("derate", ("early", "late")), ("wire_experiment", ("design", "cases"))):
        r.table(section, keys)
    rc_corners = {c: r.text(f"rc_corners.{c}") for c in r.table("rc_corners")}
    scenes = []
    for n in r.table("scenes"):
        r.table(f"scenes.{n}", ("library", "rc_corner", "signs_off"))
        scenes.append(Scene(n, r.text(f"scenes.{n}.library"), r.text(f"scenes.{n}.rc_corner"),
                            r.texts(f"scenes.{n}.signs_off")))
    scenes = tuple(scenes)
    designs = {}
    for n in r.table("designs"):
        d = f"designs.{n}"
        r.table(d, DESIGN_KEYS)
        designs[n] = Design(n, FLOWS / r.text(f"{d}.verilog"), r.text(f"{d}.top"), r.text(f"{d}.clock_port"),
                            r.number(f"{d}.period", positive=True),
                            *(r.number(f"{d}.{k}") for k in DESIGN_KEYS[4:10]),
                            {s: r.texts(f"{d}.must_meet.{s}") for s in r.table(f"{d}.must_meet")})
    wire_cases = []
    for case in r.tables("wire_experiment.cases"):
        case.table("", ("name", "c", "r"))
        wire_cases.append(WireCase(case.text("name"), case.number("c", positive=True), case.number("r", positive=True)))
    spec = Spec(path, r.text("flow.platform"), r.numbers("flow.die_area", 4), r.numbers("flow.core_area", 4),
                r.texts("flow.dont_use"), r.number("limits.max_transition", positive=True),
                r.number("limits.max_capacitance", positive=True), r.number("limits.min_slack"),
                r.number("derate.early", positive=True), r.number("derate.late", positive=True), rc_corners,
                scenes, designs, r.text("wire_experiment.design"), tuple(wire_cases))
    for s in scenes:
        if s.rc_corner not in spec.rc_corners:
            raise SpecError(f"{path}: scene {s.name} names RC corner {s.rc_corner}, which rc_corners lacks")
        if set(s.signs_off) - set(CHECKS):
            raise SpecError(f"{path}: scene {s.name} signs off {s.signs_off}; checks are {CHECKS}")
    if spec.wire_design not in designs:
        raise SpecError(f"{path}: the wire experiment's design {spec.wire_design} is no design of the spec")
    for d in designs.values():
        for scene, checks in d.must_meet.items():
            if scene not in {s.name for s in scenes} or set(checks) - set(CHECKS):
                raise SpecError(f"{path}: design {d.name} must meet {checks} at {scene}, which is no scene/check")
        for s in scenes:
            unmet = [c for c in s.signs_off if c not in d.must_meet.get(s.name, ())]
            if unmet:
                raise SpecError(f"{path}: designs.{d.name}.must_meet.{s.name} lacks {', '.join(unmet)}, which "
                                f"scene {s.name} signs off")
    return spec


def sdc_text(spec: Spec, design: Design, propagated: bool = False) -> str:
    """The design's SDC, written from the spec (igra/signoff/templates/constraint.sdc.j2). `propagated`:
    the clock timed through the netlist's own cells from its port, for a netlist timed before layout
    (ORFS propagates the clock itself once it has built the tree)."""
    return TEMPLATES.get_template("constraint.sdc.j2").render(spec=spec, d=design, propagated=propagated)


def sdc_file(spec: Spec, design: Design, folder: Path, propagated: bool = False) -> Path:
    """`sdc_text` written into `folder` as <design>.sdc."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design.name}.sdc"
    path.write_text(sdc_text(spec, design, propagated))
    return path


# --- what a tool holds, read back from its own write_sdc ---------------------------------------------
class SdcError(ValueError):
    """An SDC a tool wrote (write_sdc) that does not read; the message names its source and line."""


# a number as write_sdc prints it, or a word in a number's place that read_sdc refuses (1.2.3, nan, inf)
_NUMBER = r"(-?(?:[\d.]+(?:e[-+]?\d+)?|(?i:nan|inf)))"
_PORT = r"\[get_ports \{([^}]+)\}\]"        # write_sdc puts every name in braces
_CLOCK = r"\[get_clocks \{[^}]+\}\]"
# The forms in which the spec's SDC comes back from write_sdc: pattern, the table it fills, its (key, value)s.
_FORMS = tuple((re.compile(pattern), table, pairs) for pattern, table, pairs in (
    (rf"create_clock -name \S+ -period {_NUMBER} {_PORT}", "periods", lambda m: [(m[2], m[1])]),
    (rf"set_clock_uncertainty -(setup|hold) {_NUMBER} \S+", "uncertainty", lambda m: [(m[1], m[2])]),
    (rf"set_clock_uncertainty {_NUMBER} \S+", "uncertainty", lambda m: [("setup", m[1]), ("hold", m[1])]),
    (rf"set_input_delay {_NUMBER} -clock {_CLOCK} -add_delay {_PORT}", "input_delay", lambda m: [(m[2], m[1])]),
    (rf"set_output_delay {_NUMBER} -clock {_CLOCK} -add_delay {_PORT}", "output_delay", lambda m: [(m[2], m[1])]),
    (rf"set_input_transition {_NUMBER} {_PORT}", "input_transition", lambda m: [(m[2], m[1])]),
    (rf"set_load -pin_load {_NUMBER} {_PORT}", "load", lambda m: [(m[2], m[1])]),
    (rf"set_(max_transition|max_capacitance) {_NUMBER} \[current_design\]", "limits", lambda m: [(m[1], m[2])]),
))
# The propagated clock of a routed design (ORFS and the sign-off script set it; it holds no value).
_PROPAGATED = re.compile(rf"set_propagated_clock {_CLOCK}")

# set_timing_derate's flags: type, early/late, clock/data, rise/fall; then the factor and an object, if any
_DERATE_FLAGS = (("cell_delay", "cell_check", "net_delay"), ("early", "late"), ("clock", "data"), ("rise", "fall"))
_DERATE = re.compile(rf"set_timing_derate((?: -[a-z_]+)+) {_NUMBER}"
                     r"(?: (\[get_(?:cells|lib_cells|nets) \{[^}]+\}\]))?")


@dataclass(frozen=True)
class Derate:
    """One set_timing_derate: its factor on every (type, early/late, clock/data, rise/fall) it sets, on
    the whole design or on one object."""
    factor: float
    sets: tuple[tuple[str, str, str, str], ...]
    on: str            # "" (the whole design) or write_sdc's [get_cells {..}], [get_lib_cells {..}], [get_nets {..}]
    line: str


def read_derate(line: str) -> Derate | None:
    """A set_timing_derate in any form write_sdc prints; None for another form. Without a type it sets
    cell and net delays, not checks (as OpenSTA); without -clock/-data or -rise/-fall it sets both. A
    factor that is no finite number raises SdcError naming the line."""
    m = _DERATE.fullmatch(line)
    flags = [f[1:] for f in m[1].split()] if m else []
    given = [[f for f in flags if f in names] for names in _DERATE_FLAGS]
    if not m or sum(map(len, given)) != len(flags) or any(len(g) > 1 for g in given) or not given[1]:
        return None
    types, early_late, paths, edges = (tuple(g) or names for g, names in zip(given, _DERATE_FLAGS))
    if not given[0]:
        types = ("cell_delay", "net_delay")
    return Derate(_value(m[2], line), tuple(itertools.product(types, early_late, paths, edges)), m[3] or "", line)


def _value(word: str, line: str) -> float:
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SdcError(f"{line!r}: {word} is not a finite number")
    return value


@dataclass(frozen=True)
class HeldSdc:
    """The constraints an SDC written by OpenSTA or OpenROAD (write_sdc) holds."""
    periods: dict[str, float]                 # clock port → period
    uncertainty: dict[str, float]             # setup / hold
    input_delay: dict[str, float]             # port → delay
    output_delay: dict[str, float]
    input_transition: dict[str, float]
    load: dict[str, float]
    max_transition: float | None
    max_capacitance: float | None
    derates: tuple[Derate, ...] = ()          # none: every factor 1, no derate
    design: str | None = None                 # current_design
    other: tuple[str, ...] = ()               # every command the spec does not describe, as written


def _numbered(text: str) -> list[tuple[int, str]]:
    """(number of its first line, command) of every command of an SDC: comments and blank lines dropped,
    continued lines joined."""
    out, current, first = [], None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip() if current is None else current + " " + raw.strip()
        first = no if current is None else first
        if line.endswith("\\"):
            current = line[:-1].rstrip()
            continue
        current = None
        if line and not line.startswith("#"):
            out.append((first, line))
    if current is not None:
        out.append((first, current + " \\"))     # continued past the end: refused by read_sdc
    return out


def commands(text: str) -> list[str]:
    """The commands of an SDC, one a string: comments and blank lines dropped, continued lines joined."""
    return [c for _, c in _numbered(text)]


def _unreadable(command: str) -> str | None:
    """Why a command is no Tcl command as write_sdc prints them (None: it is one)."""
    if command.endswith("\\"):
        return "continued past the end of the file"
    if not re.match(r"[a-z_][a-z0-9_]*( |$)", command):
        return "no command name first"
    depth = []
    for ch in command:
        if ch in "[{":
            depth.append("]}"["[{".index(ch)])
        elif ch in "]}" and (not depth or depth.pop() != ch):
            return f"an unmatched {ch!r}"
    if depth or command.count('"') % 2:
        return "brackets, braces or quotes left open"
    return None


def read_sdc(text: str, source: str = "write_sdc's SDC") -> HeldSdc:
    """The SDC as write_sdc prints it: the values of the forms the spec's SDC comes back in, the derates,
    and, in `other`, every other command and every one that sets a value already set. An SDC without a
    command, a line that is no Tcl command (truncated, brackets left open, no command name) and a value
    that is no finite number raise SdcError naming `source` and the line."""
    tables = {t: {} for t in ("periods", "uncertainty", "input_delay", "output_delay", "input_transition", "load",
                              "limits")}
    derates, design, other, seen = [], None, [], set()
    numbered = _numbered(text)
    if not numbered:
        raise SdcError(f"{source}: no command (an empty SDC)")
    for no, line in numbered:
        if (why := _unreadable(line)):
            raise SdcError(f"{source}:{no}: {line!r}: {why}")
        try:
            form = next(((table, [(k, _value(v, line)) for k, v in pairs(m)])
                         for pattern, table, pairs in _FORMS if (m := pattern.fullmatch(line))), None)
            derate = read_derate(line)
        except SdcError as exc:
            raise SdcError(f"{source}:{no}: {exc}") from None
        keys = ({(form[0], k) for k, _ in form[1]} if form else
                {(k, derate.on) for k in derate.sets} if derate else set())
        if keys & seen:
            other.append(line)
        elif form:
            tables[form[0]].update(form[1])
        elif derate:
            derates.append(derate)
        elif line.startswith("current_design ") and design is None:
            design = line.split(maxsplit=1)[1]
        elif not _PROPAGATED.fullmatch(line):
            other.append(line)
        seen |= keys
    limits = tables.pop("limits")
    return HeldSdc(**tables, max_transition=limits.get("max_transition"),
                   max_capacitance=limits.get("max_capacitance"), derates=tuple(derates), design=design,
                   other=tuple(other))


RESOLUTION = bound("sdc_resolution").value   # write_sdc prints four decimals


def derate_wanted(spec: Spec, key: tuple[str, str, str, str]) -> float:
    """The spec's factor for a (type, early/late, clock/data, rise/fall): its early and late factors derate
    cell and net delays (the global set_timing_derate its SDC writes), never checks."""
    return 1.0 if key[0] == "cell_check" else {"early": spec.derate_early, "late": spec.derate_late}[key[1]]


def sdc_differences(spec: Spec, design: Design, held: HeldSdc, ports: dict[str, str], who: str) -> list[str]:
    """Every way an SDC as `who` holds it differs from the spec, one line each (empty: as specified).
    `ports`: the design's ports → direction ("input" / "output"), as OpenSTA lists them."""
    out = []       # values shown to ten digits: a difference just past the resolution shows in its message

    def same(what: str, found: float | None, want: float) -> None:
        if found is None or abs(found - want) > RESOLUTION:
            out.append(f"{who}: {what} is {'missing' if found is None else f'{found:.10g}'}, the spec says {want:.10g}")

    if held.design != design.top:
        out.append(f"{who}: current_design is {held.design or 'missing'}, the spec says {design.top}")
    inputs = sorted(p for p, d in ports.items() if d == "input")
    outputs = sorted(p for p, d in ports.items() if d == "output")
    per_port = (("create_clock", "clock {} period", held.periods, {design.clock_port: design.period}),
                ("set_input_transition", "input transition of {}", held.input_transition,
                 dict.fromkeys(inputs, design.input_transition)),
                ("set_input_delay", "input delay of {}", held.input_delay,
                 dict.fromkeys([p for p in inputs if p != design.clock_port], design.input_delay)),
                ("set_output_delay", "output delay of {}", held.output_delay,
                 dict.fromkeys(outputs, design.output_delay)),
                ("set_load", "load of {}", held.load, dict.fromkeys(outputs, design.output_load)))
    for command, what, found, want in per_port:
        for port in sorted(found.keys() | want.keys()):
            if port in want:
                same(what.format(port), found.get(port), want[port])
            else:
                out.append(f"{who}: a {command} the spec does not describe: {what.format(port)} {found[port]:g}")
    same("setup uncertainty", held.uncertainty.get("setup"), design.uncertainty_setup)
    same("hold uncertainty", held.uncertainty.get("hold"), design.uncertainty_hold)
    same("max_transition", held.max_transition, spec.max_transition)
    same("max_capacitance", held.max_capacitance, spec.max_capacitance)
    for d in held.derates:
        want = next((w for k in d.sets if abs(d.factor - (w := derate_wanted(spec, k))) > RESOLUTION), None)
        if want is not None:
            out.append(f"{who}: {d.line} derates by {d.factor:.10g}, the spec says {want:.10g}")
    everywhere = {k for d in held.derates if not d.on for k in d.sets}
    unset: dict[tuple[str, str], list[str]] = {}     # (type, early/late) → clock/data rise/fall left at 1
    for key in itertools.product(*_DERATE_FLAGS):
        if key not in everywhere and abs(derate_wanted(spec, key) - 1.0) > RESOLUTION:
            unset.setdefault(key[:2], []).append(" ".join(key[2:]))
    for (kind, early_late), which in unset.items():
        want = derate_wanted(spec, (kind, early_late, "", ""))
        out.append(f"{who}: {early_late} derate of {kind} ({', '.join(which)}) is missing, the spec says {want:.10g}")
    out += [f"{who}: a {line.split()[0]} the spec does not describe: {line}" for line in held.other]
    return out
