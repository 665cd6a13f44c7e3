"""OpenSTA as Igra runs it: a Tcl file (igra/sta/) in `sta`, what it printed, its warnings and errors, and
the path report read back pin by pin. A run that exits with a status or outlasts its time-out, and a
path report line it does not understand, raise ToolError. Below both the verification and the sign-off
side: neither reaches into the other for it."""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

STA_DIR = resources.files("igra") / "sta"
_NUMBER = r"-?\d+(?:\.\d+)?"                 # report_checks prints fixed decimals (-digits)
_NUMBERS = rf"((?:{_NUMBER}\s+)+)"


class ToolError(RuntimeError):
    """A tool is missing, or did not report what it was asked for; the message says which."""


def run_sta(script: str, env: dict[str, str], timeout: int = 600) -> str:
    """Run one of Igra's Tcl scripts in OpenSTA; return everything it printed."""
    return run_tcl(Path(str(STA_DIR / script)), env, timeout)


def run_tcl(path: Path, env: dict[str, str] | None = None, timeout: int = 600) -> str:
    """Run a Tcl file in OpenSTA; return everything it printed. A Tcl error ends OpenSTA (`-exit`) with
    status 1: any status but 0, and a time-out, raise ToolError naming the script, the status and the
    end of what it printed."""
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                              stdin=subprocess.DEVNULL, text=True, timeout=timeout, env={**os.environ, **(env or {})})
    except FileNotFoundError:
        raise ToolError("OpenSTA (sta) is not on PATH") from None
    except subprocess.TimeoutExpired as exc:
        printed = "".join(x.decode(errors="replace") if isinstance(x, bytes) else x
                          for x in (exc.stdout, exc.stderr) if x)
        raise ToolError(f"OpenSTA did not finish {path} within {timeout} s; it printed last:\n"
                        f"{_tail(printed)}") from None
    out = done.stdout + done.stderr
    if done.returncode != 0:
        raise ToolError(f"OpenSTA exited with status {done.returncode} on {path}; it printed last:\n{_tail(out)}")
    return out


def _tail(text: str, lines: int = 20) -> str:
    return "\n".join(text.strip().splitlines()[-lines:]) or "(nothing)"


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
    """The path of least slack in a report_checks text (full or full_clock_expanded; one path per path
    group, e.g. the clock's and the asynchronous one); None for "No paths found.". Raises ToolError on a
    report with neither, and on a line of a path it does not understand, naming the line."""
    lines = report.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("Startpoint: ")]
    if not starts:
        if any(line.strip() == "No paths found." for line in lines):
            return None
        raise ToolError(f"OpenSTA's path report ({scene or 'no scene'}, {delay}) holds no path and no "
                        f"'No paths found.': {report.strip()[-300:]!r}")
    paths = [_one_path(lines, a, b, scene, delay) for a, b in zip(starts, starts[1:] + [len(lines)])]
    return min(paths, key=lambda p: p.slack)


_HEAD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner|Scene|Mode): (\S.*)$")
_PIN = re.compile(rf"^\s*{_NUMBERS}([\^v])\s+(\S+)\s+\((.+?)\)\s*$")
# a named line ("clock clk (rise edge)", "library setup time"); one shows an edge, "^ input external delay",
# and is no pin; a pin line that lost its cell is neither
_NAMED = re.compile(rf"^\s*{_NUMBERS}(?:[\^v]\s+(?=input external delay))?"
                    r"(clock \S+ \((?:rise|fall) edge\)|[a-z][a-z0-9_' ]*?(?: \([a-z ]+\))?)\s*$")
_TOTAL = re.compile(rf"^\s*({_NUMBER})\s+data (arrival|required) time\s*$")
_SLACK = re.compile(rf"^\s*({_NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")
_RULE = re.compile(r"^-+$")


def _one_path(lines: list[str], first: int, end: int, scene: str, delay: str) -> TimedPath:
    """The path whose report takes lines[first:end] (from its Startpoint line), read line by line: its
    head, the steps up to the data arrival time, those up to the data required time, the slack."""
    def error(k: int, what: str) -> ToolError:
        line = f"line {k + 1}: {lines[k]!r}" if k < end else "its end"
        return ToolError(f"OpenSTA's path report ({scene or 'no scene'}, {delay}) from {lines[first]!r}, "
                         f"{line}: {what}")

    head, k = {}, first
    while k < end and not lines[k].rstrip().endswith("Description"):
        if (m := _HEAD.match(lines[k])):
            head[m.group(1)] = m.group(2)
        elif lines[k].strip() and not re.match(r"^\s+\(.*\)\s*$", lines[k]):   # a description wrapped
            raise error(k, "not a line of a path's head")
        k += 1
    if k == end or "Time" not in lines[k].split():
        raise error(k, "no column head (... Delay Time Description) of the path")
    for key in ("Startpoint", "Endpoint"):
        if key not in head:
            raise error(k, f"no {key} line")
    k += 1
    if k == end or not _RULE.match(lines[k]):
        raise error(k, "no rule under the column head")
    sections, steps = [], []
    for k in range(k + 1, end):
        line = lines[k]
        if (total := _TOTAL.match(line)):
            if total.group(2) != ("arrival", "required")[len(sections)] or not steps:
                raise error(k, "a total out of order, or with no step before it")
            sections.append(tuple(steps))
            steps = []
            if len(sections) == 2:
                break
        elif (pin := _PIN.match(line)):
            # a pin shown with its time alone (the capturing clock pin after "clock network delay") adds nothing
            numbers = [0.0] + [float(x) for x in pin.group(1).split()]
            steps.append(Step(pin.group(3), pin.group(2), pin.group(4), numbers[-2], numbers[-1]))
        elif (named := _NAMED.match(line)) and len(named.group(1).split()) >= 2:
            numbers = named.group(1).split()
            steps.append(Step(named.group(2), "", "", float(numbers[-2]), float(numbers[-1])))
        elif line.strip():
            raise error(k, "not a step of the path")
    else:
        raise error(end, f"no data {('arrival', 'required')[len(sections)]} time")
    for k in range(k + 1, end):
        if (slack := _SLACK.match(lines[k])):
            return TimedPath(scene, delay, head["Startpoint"].split()[0], head["Endpoint"].split()[0],
                             float(slack.group(1)), *sections)
        if lines[k].strip() and not _RULE.match(lines[k]) and not _TOTAL.match(lines[k]):
            raise error(k, "not a line of the slack's sum")
    raise error(end, "no slack line")
