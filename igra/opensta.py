"""OpenSTA as Igra runs it: a Tcl file (igra/sta/) in `sta`, what it printed, its warnings and errors, and
the path report read back pin by pin. Below both the verification and the sign-off side: neither
reaches into the other for it."""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

STA_DIR = resources.files("igra") / "sta"
_NUMBERS = r"((?:-?[\d.]+\s+)+)"


class ToolError(RuntimeError):
    """A tool is missing, or did not report what it was asked for; the message says which."""


def run_sta(script: str, env: dict[str, str], timeout: int = 600) -> str:
    """Run one of Igra's Tcl scripts in OpenSTA; return everything it printed."""
    return run_tcl(Path(str(STA_DIR / script)), env, timeout)


def run_tcl(path: Path, env: dict[str, str] | None = None, timeout: int = 600) -> str:
    """Run a Tcl file in OpenSTA; return everything it printed."""
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, **(env or {})})
    except FileNotFoundError:
        raise ToolError("OpenSTA (sta) is not on PATH") from None
    return done.stdout + done.stderr


def complaints(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def liberty_complaints(*paths: Path) -> list[str]:
    """OpenSTA's warnings and errors on reading these Liberty files (empty: read cleanly)."""
    out = run_sta("read_liberty.tcl", {"IGRA_LIBERTY": "\n".join(str(p) for p in paths)})
    cells = [l for l in out.splitlines() if l.startswith("igra-cell:")]
    if not cells:
        return complaints(out) or [f"OpenSTA read no cell: {out.strip()[-300:]}"]
    return complaints(out)


@dataclass(frozen=True)
class Step:
    """One line of a path report with an incremental delay: a pin (the net to it and the arc of its cell
    since the previous pin shown) or a named line such as "library setup time"."""
    what: str       # instance/PIN, a port, or the named line
    edge: str       # "^", "v", or "" for a named line
    cell: str       # the cell type, "in"/"out" for a port, "" for a named line
    delay: float
    time: float

    @property
    def is_pin(self) -> bool:
        return bool(self.edge)


@dataclass(frozen=True)
class TimedPath:
    scene: str
    delay: str                 # max / min
    startpoint: str
    endpoint: str
    slack: float
    arrival: tuple[Step, ...]  # the launching clock path and the data path
    required: tuple[Step, ...]  # the capturing clock path and the check

    @property
    def check_step(self) -> Step | None:
        """The required time's library check line ("library setup time"), if the path ends at a register."""
        return next((s for s in self.required if re.match(r"library \w+ time", s.what)), None)

    @property
    def check(self) -> str:
        """setup, hold, recovery, removal (library checks) or the named line that ends the required time."""
        step = self.check_step
        if step is not None:
            return step.what.split()[1]
        return self.required[-1].what if self.required else ""

    @property
    def stages(self) -> list[tuple[str, Step]]:
        """(section, step) of every pin and library check: the stages compared between libraries."""
        return ([("arrival", s) for s in self.arrival if s.is_pin] +
                [("required", s) for s in self.required if s.is_pin or s.what.startswith("library ")])

    def options(self) -> list[str]:
        """report_checks options that select this very path, edge by edge: from the launching pin (the
        startpoint's clock pin, or the input port), through every later pin, to the endpoint."""
        pins = [s for s in self.arrival if s.is_pin]
        first = next((k for k, s in enumerate(pins) if s.what.startswith(self.startpoint + "/")
                      or s.what == self.startpoint), None)
        if first is None or first == len(pins) - 1:
            raise ValueError(f"no launching pin of {self.startpoint} in the path to {self.endpoint}")
        edge = lambda s: "rise" if s.edge == "^" else "fall"
        ref = lambda s: f"[get_{'pins' if '/' in s.what else 'ports'} {{{s.what}}}]"
        return ([f"-{edge(pins[first])}_from {ref(pins[first])}"] +
                [f"-{edge(s)}_through {ref(s)}" for s in pins[first + 1:-1]] +
                [f"-{edge(pins[-1])}_to {ref(pins[-1])}"])


def parse_path(report: str, scene: str, delay: str) -> TimedPath | None:
    """The path of least slack in a report_checks text (full_clock_expanded; one path per path group,
    e.g. the clock's and the asynchronous one); None for "No paths found."."""
    paths = [_one_path(p, scene, delay) for p in re.split(r"^(?=Startpoint: )", report, flags=re.M)[1:]]
    return min(paths, key=lambda p: p.slack, default=None)


def _one_path(report: str, scene: str, delay: str) -> TimedPath:
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    end = re.search(r"^Endpoint: (\S+)", report, re.M).group(1)
    slack = float(re.search(r"^\s+(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", report, re.M).group(1))
    body = report[report.index("Description"):]
    arrival, required = body.split("data arrival time", 1)
    required = required.split("data required time", 1)[0]
    return TimedPath(scene, delay, start.group(1), end, slack, _steps(arrival), _steps(required))


def _steps(text: str) -> tuple[Step, ...]:
    out = []
    for line in text.splitlines():
        pin = re.match(rf"^\s*{_NUMBERS}([\^v])\s+(\S+)\s+\((.+?)\)\s*$", line)
        named = re.match(rf"^\s*{_NUMBERS}([a-z].*?)\s*$", line)
        if pin:
            # a pin shown with its time alone (the capturing clock pin after "clock network delay") adds nothing
            numbers = [0.0] + [float(x) for x in pin.group(1).split()]
            out.append(Step(pin.group(3), pin.group(2), pin.group(4), numbers[-2], numbers[-1]))
        elif named and len(named.group(1).split()) >= 2:
            numbers = named.group(1).split()
            out.append(Step(named.group(2), "", "", float(numbers[-2]), float(numbers[-1])))
    return tuple(out)
