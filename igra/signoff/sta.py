"""Sign-off timing in OpenSTA: a routed netlist and its SPEF at every scene of the spec (define_scene, one
set of libraries and one RC corner each), rendered from igra/sta/signoff.tcl.j2, and what it reports:
the worst setup and hold path of each scene pin by pin, the limits, the SPEF annotation, the SDC as
OpenSTA holds it, and every warning. A path of another run can be timed again edge by edge, so that
Igra's and the kit's libraries are compared on the same stages."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..opensta import TimedPath, complaints, parse_path, run_tcl
from ..signoff_spec import HeldSdc, read_sdc

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra", "sta"), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
DELAYS = {"setup": "max", "hold": "min"}     # the check → OpenSTA's path delay


@dataclass(frozen=True)
class SceneLibraries:
    name: str
    rc_corner: str
    libraries: tuple[Path, ...]


@dataclass(frozen=True)
class Timing:
    """What one sign-off run of OpenSTA reported."""
    worst: dict[tuple[str, str], TimedPath | None]     # (scene, setup/hold) → worst path
    again: dict[tuple[str, str], TimedPath | None]     # paths of another run, timed again here
    ports: dict[str, str]                              # port → direction
    unannotated: list[str]                             # drivers the SPEF leaves (partly) unannotated
    limits: dict[str, list[str]]                       # scene → violated max slew/capacitance, min pulse width
    held: HeldSdc                                      # the SDC as OpenSTA holds it
    warnings: list[str]
    script: Path
    output: str


def _section(text: str, marker: str) -> list[tuple[str, str]]:
    """(marker arguments, text up to the next igra- line) for each `igra-<marker>:` line."""
    parts = re.split(r"^(igra-\w+:.*)$", text, flags=re.M)
    return [(parts[k].split(":", 1)[1].strip(), parts[k + 1]) for k in range(1, len(parts) - 1, 2)
            if parts[k].startswith(f"igra-{marker}:")]


def scenes_read(script: str) -> dict[str, tuple[tuple[Path, ...], str]]:
    """Scene → (Liberty files, RC corner) as a sign-off script's define_scene lines name them."""
    return {m.group(1): (tuple(Path(p) for p in m.group(2).split()), m.group(3))
            for m in re.finditer(r"^define_scene (\S+) -mode \S+ -liberty \{([^}]*)\} -spef (\S+)$", script, re.M)}


def unannotated_drivers(report: str) -> list[str]:
    """Drivers listed by report_parasitic_annotation -report_unannotated (wholly or partly unannotated)."""
    counts = [int(n) for n in re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.", report, re.M)]
    listed = [l.strip() for l in report.splitlines() if l.strip() and not l.startswith("Found ")]
    if len(counts) != 2:
        raise ValueError(f"no parasitic annotation report: {report[:300]}")
    return listed if sum(counts) else []


def violations(report: str) -> list[str]:
    """The rows of report_check_types that are violated, each once."""
    return list(dict.fromkeys(l.strip() for l in report.splitlines() if "(VIOLATED)" in l))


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
    (folder / "signoff.log").write_text(out)
    if "igra-done" not in out:
        raise RuntimeError(f"OpenSTA did not finish {script}:\n{out[-1500:]}")
    check = {v: k for k, v in DELAYS.items()}
    worst = {}
    for args, text in _section(out, "worst"):
        scene, delay = args.split()
        worst[(scene, check[delay])] = parse_path(text, scene, delay)
    timed = {}
    for args, text in _section(out, "path"):
        scene, delay = args.split()
        timed[(scene, check[delay])] = parse_path(text, scene, delay)
    return Timing(worst, timed, dict(a.split() for a, _ in _section(out, "port")),
                  unannotated_drivers(_section(out, "annotation")[0][1]),
                  {args: violations(text) for args, text in _section(out, "limits")},
                  read_sdc(held.read_text()), complaints(out), script, out)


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
