"""Sign-off timing in OpenSTA: a routed netlist and its SPEF at every scene of the spec (define_scene, one
set of libraries and one RC corner each), rendered from igra/sta/signoff.tcl.j2, and what it reports:
the worst setup and hold path of each scene pin by pin, the limits, the SPEF annotation, the SDC as
OpenSTA holds it, and every warning. A path of another run can be timed again edge by edge, so that
Igra's and the kit's libraries are compared on the same stages."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..opensta import TimedPath, ToolError, complaints, parse_path, run_tcl
from ..signoff_spec import HeldSdc, read_sdc

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra", "sta"), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
DELAYS = {"setup": "max", "hold": "min"}     # the check → OpenSTA's path delay


@dataclass(frozen=True)
class SceneLibraries:
    name: str
    rc_corner: str
    libraries: tuple[Path, ...]


LIMIT_CHECKS = ("max slew", "max capacitance", "min pulse width")   # every check the limits must hold


@dataclass(frozen=True)
class LimitRow:
    """One pin of a check as report_check_types prints it."""
    check: str          # one of LIMIT_CHECKS
    pin: str            # instance/PIN or port; a pulse width with (high) or (low)
    required: float     # the limit, or the required width
    actual: float
    slack: float
    violated: bool
    line: str           # the row as OpenSTA printed it, stripped


@dataclass(frozen=True)
class Limits:
    """The limits OpenSTA reported at one scene: every pin -violators lists, and the worst pin of each
    check of LIMIT_CHECKS (report_check_types without -violators prints each check's worst pin)."""
    violators: tuple[LimitRow, ...]
    worst: dict[str, LimitRow]

    @property
    def violated(self) -> list[str]:
        """Every violated row, once."""
        return list(dict.fromkeys(r.line for r in (*self.violators, *self.worst.values()) if r.violated))


@dataclass(frozen=True)
class Timing:
    """What one sign-off run of OpenSTA reported."""
    worst: dict[tuple[str, str], TimedPath | None]     # (scene, setup/hold) → worst path
    again: dict[tuple[str, str], TimedPath | None]     # paths of another run, timed again here
    ports: dict[str, str]                              # port → direction
    unannotated: list[str]                             # drivers the SPEF leaves (partly) unannotated
    limits: dict[str, Limits]                          # scene → max slew, max capacitance, min pulse width
    held: HeldSdc                                      # the SDC as OpenSTA holds it
    warnings: list[str]
    script: Path
    output: str


@dataclass(frozen=True)
class Section:
    marker: str         # igra-<marker>:
    args: str           # what follows the colon
    text: str           # the lines up to the next igra- line
    line: int           # the number of its first line in the output


def sections(output: str) -> list[Section]:
    """Every `igra-<marker>: args` line of an output and the lines after it, up to the next such line
    or igra-done; without OpenSTA's warnings and errors, which it prints where they arise and the
    warning gate reads from the whole output (`complaints`)."""
    out, body = [], None
    for n, line in enumerate(output.splitlines(), 1):
        if line == "igra-done":
            break
        m = re.fullmatch(r"igra-(\w+):(.*)", line)
        if m:
            body = []
            out.append((m.group(1), m.group(2).strip(), body, n + 1))
        elif body is not None and not complaints(line):
            body.append(line)
    return [Section(marker, args, "\n".join(body) + "\n", first) for marker, args, body, first in out]


def scenes_read(script: str) -> dict[str, tuple[tuple[Path, ...], str]]:
    """Scene → (Liberty files, RC corner) as a sign-off script's define_scene lines name them."""
    return {m.group(1): (tuple(Path(p) for p in m.group(2).split()), m.group(3))
            for m in re.finditer(r"^define_scene (\S+) -mode \S+ -liberty \{([^}]*)\} -spef (\S+)$", script, re.M)}


def unannotated_drivers(report: str, source: str = "report_parasitic_annotation", first: int = 1) -> list[str]:
    """Drivers listed by report_parasitic_annotation -report_unannotated, wholly or partly unannotated:
    under each of its two counts as many drivers (indented one space) as it says, a partly unannotated
    driver followed by its unannotated loads (indented further); any other line raises."""
    counts: dict[str, int] = {}
    listed: dict[str, list[str]] = {}
    for n, line in enumerate(report.splitlines(), first):
        m = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line)
        if m:
            kind = m.group(2) or ""
            if kind in counts:
                raise ToolError(f"{source} line {n}: a second count of {kind}unannotated drivers: {line!r}")
            counts[kind], listed[kind] = int(m.group(1)), []
        elif listed and re.fullmatch(r" \S+", line):
            listed[list(listed)[-1]].append(line.strip())
        elif listed and listed[list(listed)[-1]] and re.fullmatch(r"  +\S+", line):
            continue       # a load of the driver above
        elif line.strip():
            raise ToolError(f"{source} line {n}: not a line of the parasitic annotation report: {line!r}")
    if set(counts) != {"", "partially "}:
        raise ToolError(f"{source}: the parasitic annotation report has {len(counts)} of its two counts "
                        "(unannotated and partially unannotated drivers)")
    for kind, pins in listed.items():
        if len(pins) != counts[kind]:
            raise ToolError(f"{source}: {counts[kind]} {kind}unannotated drivers counted, {len(pins)} listed")
    return [p for pins in listed.values() for p in pins]


# report_check_types: a table's title or the line above its header, its header, the check of each
_TITLES = {"max slew": "max slew", "max capacitance": "max capacitance", "Required Actual": "min pulse width"}
_HEADERS = {"Pin Limit Slew Slack": "max slew", "Pin Limit Cap Slack": "max capacitance",
            "Pin Width Width Slack": "min pulse width"}
_ROW = re.compile(r"(\S+(?: \((?:high|low)\))?)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)")


def check_types(report: str, source: str = "report_check_types", first: int = 1) -> list[LimitRow]:
    """Every row of report_check_types' tables of LIMIT_CHECKS (title, header, rule, rows, blank line);
    a line of another form, or a number that is not finite, raises naming the line."""
    rows, check, state = [], None, "idle"
    for n, line in enumerate(report.splitlines(), first):
        words = " ".join(line.split())
        fail = lambda why: ToolError(f"{source} line {n}: {why}: {line!r}")
        if not words:
            state = "idle" if state == "rows" else state
        elif state in ("idle", "titled") and words in _TITLES:
            check, state = _TITLES[words], "titled"
        elif state in ("idle", "titled") and words in _HEADERS:
            if state == "titled" and _HEADERS[words] != check:
                raise fail(f"the header of another check than {check}")
            check, state = _HEADERS[words], "header"
        elif state == "header" and re.fullmatch(r"-+", words):
            state = "rows"
        elif state == "rows" and (m := _ROW.fullmatch(line.strip())):
            try:
                required, actual, slack = (float(x) for x in m.group(2, 3, 4))
            except ValueError:
                raise fail(f"a {check} row whose numbers do not read") from None
            if not all(math.isfinite(x) for x in (required, actual, slack)):
                raise fail(f"a {check} row with a number that is not finite")
            rows.append(LimitRow(check, m.group(1), required, actual, slack,
                                 m.group(5) == "VIOLATED" or slack < 0, line.strip()))
        else:
            raise fail("not a line of report_check_types' max slew, max capacitance and min pulse width")
    return rows


def limits(violators: Section, full: Section, source: str) -> Limits:
    """One scene's limits: the -violators report and the full one, each check's worst pin in the latter."""
    worst: dict[str, LimitRow] = {}
    for r in check_types(full.text, source, full.line):
        if r.check not in worst or r.slack < worst[r.check].slack:
            worst[r.check] = r
    missing = [c for c in LIMIT_CHECKS if c not in worst]
    if missing:
        raise ToolError(f"{source} line {full.line}: the limits of scene {full.args} hold no {', '.join(missing)}")
    return Limits(tuple(check_types(violators.text, source, violators.line)), worst)


def ports_read(found: list[Section], source: str) -> dict[str, str]:
    """Port → direction from the igra-port lines."""
    out = {}
    for s in found:
        words = s.args.split()
        if len(words) != 2 or words[0] in out:
            raise ToolError(f"{source} line {s.line - 1}: not a port and its direction: igra-port: {s.args}")
        out[words[0]] = words[1]
    if not out:
        raise ToolError(f"{source}: OpenSTA listed no port")
    return out


def _path(s: Section, source: Path) -> TimedPath | None:
    """The path of an igra-worst or igra-path section; one OpenSTA's reader cannot read raises naming
    the section's place in `source`."""
    scene, delay = s.args.split()
    try:
        p = parse_path(s.text, scene, delay)
    except ToolError as exc:
        raise ToolError(f"{source}, the section from line {s.line} (igra-{s.marker}: {s.args}): {exc}") from None
    if p is None and "No paths found." not in s.text:
        raise ToolError(f"{source} line {s.line}: neither a path nor \"No paths found.\" for {s.args}")
    return p


def read(output: str, scenes: list[str], again: list[tuple[str, str]], source: Path, script: Path,
         held: HeldSdc) -> Timing:
    """What a sign-off run printed (`source`: where it is kept): for every scene its worst setup and hold
    path and its limits, each path of `again` ((scene, delay) each), the ports, the annotation. A part
    missing or given twice, an unfinished run, raise ToolError naming the part."""
    if "igra-done" not in output.splitlines():
        raise ToolError(f"OpenSTA did not finish {script} ({source} has no igra-done):\n{output[-1500:]}")
    found = sections(output)
    by_part: dict[tuple[str, str], list[Section]] = {}
    for s in found:
        by_part.setdefault((s.marker, s.args), []).append(s)

    def one(marker: str, args: str) -> Section:
        got = by_part.get((marker, args), [])
        if len(got) != 1:
            raise ToolError(f"{source}: {len(got)} igra-{marker}: {args} sections, one expected")
        return got[0]

    check = {v: k for k, v in DELAYS.items()}
    worst = {(scene, check[delay]): _path(one("worst", f"{scene} {delay}"), source)
             for scene in scenes for delay in DELAYS.values()}
    timed = {(scene, check[delay]): _path(one("path", f"{scene} {delay}"), source) for scene, delay in again}
    annotation = one("annotation", "")
    return Timing(worst, timed, ports_read([s for s in found if s.marker == "port"], source),
                  unannotated_drivers(annotation.text, str(source), annotation.line),
                  {scene: limits(one("violators", scene), one("limits", scene), str(source)) for scene in scenes},
                  held, complaints(output), script, output)


def run(top: str, netlist: Path, spef: Path, scenes: list[SceneLibraries], sdc: Path,
        folder: Path, again: list[TimedPath] = ()) -> Timing:
    """Render the sign-off Tcl into `folder`, run it, read what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    script, held = folder / "signoff.tcl", folder / "held.sdc"
    libraries = list(dict.fromkeys(p for s in scenes for p in s.libraries))
    paths = [{"scene": p.scene, "delay": p.delay, "label": f"{p.startpoint} -> {p.endpoint} ({p.scene}, {p.delay})",
              "options": p.options()} for p in again]
    script.write_text(_ENV.get_template("signoff.tcl.j2").render(
        libraries=libraries, netlist=netlist, top=top, spefs={s.rc_corner: spef for s in scenes},
        scenes=scenes, sdc=sdc, held_sdc=held, paths=paths))
    out = run_tcl(script)
    log = folder / "signoff.log"
    log.write_text(out)
    if "igra-done" in out.splitlines() and not held.is_file():
        raise ToolError(f"OpenSTA wrote no {held} ({script})")
    return read(out, [s.name for s in scenes], [(p.scene, p.delay) for p in again], log, script,
                read_sdc(held.read_text(), str(held)) if held.is_file() else None)


def run_each_scene(top: str, netlist: Path, spef: Path, scenes: list[SceneLibraries], sdc: Path, folder: Path,
                   again: list[TimedPath] = ()) -> Timing:
    """One OpenSTA run per scene, merged. For libraries whose corners disagree on a cell's timing groups
    (the kit's XOR2, XNOR2 and HAxp5: FF against TT), where OpenSTA would take another corner's table
    with warning 1111, each scene is timed alone."""
    runs = [run(top, netlist, spef, [s], sdc, folder / s.name, [p for p in again if p.scene == s.name])
            for s in scenes]
    return Timing({k: v for r in runs for k, v in r.worst.items()}, {k: v for r in runs for k, v in r.again.items()},
                  runs[0].ports, sorted({d for r in runs for d in r.unannotated}),
                  {k: v for r in runs for k, v in r.limits.items()}, runs[0].held,
                  [w for r in runs for w in r.warnings], runs[0].script, "\n".join(r.output for r in runs))
