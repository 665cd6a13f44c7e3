"""ngspice through libngspice by ctypes: one simulator per process.

libngspice keeps global state, so a process holds exactly one `NgSpice`; parallel runs use a pool of
processes (see `igra.pool`). The OSDI model library is loaded once per process. Each deck is loaded
with `ngSpice_Circ`, run in the foreground, its `.meas` results read from the simulator's output, and
the circuit removed again. Any sign of failure raises `SpiceError`: a failed run never yields a number.
"""
from __future__ import annotations

import ctypes as C
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIBNGSPICE = Path(os.environ.get("IGRA_LIBNGSPICE", "/usr/local/lib/libngspice.so"))

# Output that means the run cannot be trusted, whatever the return codes say.
_FATAL = re.compile(r"error|warning|timestep too small|aborted|singular matrix|no convergence|not found|"
                    r"too (many|few) parameters|not a valid|unknown (model|subckt|device)|failed!?$", re.I)
# The model cards carry HSPICE-only parameters that the OSDI model ignores, one warning each.
_BENIGN = re.compile(r"unrecognized parameter \(\w+\) - ignored|^warning: model issue", re.I)


class SpiceError(RuntimeError):
    """An ngspice run failed. Names what was being measured and where the deck was saved."""

    def __init__(self, message: str, deck: Path | None = None, context: str = "", log: list[str] = ()):
        self.deck, self.context, self.log = deck, context, list(log)
        where = f" [{context}]" if context else ""
        saved = f"; deck saved at {deck}" if deck else ""
        super().__init__(f"{message}{where}{saved}")


@dataclass(frozen=True)
class RunResult:
    measures: dict[str, float]
    seconds: float   # wall time ngspice spent in `run` (the solve), for the overhead ratio
    waves: dict[str, np.ndarray] = field(default_factory=dict)   # only when asked for (explain)
    final: dict[str, float] = field(default_factory=dict)   # node voltages at the last time point, if asked
    iterations: int = 0   # Newton iterations of the transient, and its time points (ngspice `rusage`):
    timepoints: int = 0   # about 3 per point in a healthy run


class _VectorInfo(C.Structure):
    _fields_ = [("v_name", C.c_char_p), ("v_type", C.c_int), ("v_flags", C.c_short),
                ("v_realdata", C.POINTER(C.c_double)), ("v_compdata", C.c_void_p), ("v_length", C.c_int)]


_PRINT = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_STAT = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_EXIT = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)


def _meas_line(name: str) -> re.Pattern:
    return re.compile(rf"^{re.escape(name.lower())}\s*=\s*(\S+)", re.I)


class NgSpice:
    """The process's libngspice instance, with output captured line by line."""

    _instance: "NgSpice | None" = None

    def __init__(self, osdi: list[Path], library: Path = LIBNGSPICE):
        if NgSpice._instance is not None:
            raise RuntimeError("libngspice is already initialised in this process; use NgSpice.get()")
        os.environ.setdefault("OMP_NUM_THREADS", "1")  # one core per worker; the pool gives parallelism
        try:
            self._lib = C.CDLL(str(library))
        except OSError as exc:
            raise SpiceError(f"cannot load libngspice from {library}: {exc}") from None
        self._log: list[str] = []
        self._exited = False
        self._callbacks = (_PRINT(self._on_print), _STAT(lambda *a: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._lib.ngSpice_Command.argtypes = [C.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [C.c_char_p]
        self._lib.ngGet_Vec_Info.restype = C.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = C.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [C.c_char_p]
        self._lib.ngSpice_AllVecs.restype = C.POINTER(C.c_char_p)
        self._command("set num_threads=1")   # ngspice sets OpenMP's thread count itself
        self.version = self._version()
        self.osdi = tuple(osdi)
        for path in self.osdi:
            self._command(f"osdi {path}")
            if any("error" in line.lower() for line in self._log):
                raise SpiceError(f"cannot load OSDI model {path}", log=self._log)
        NgSpice._instance = self

    @classmethod
    def get(cls, osdi: list[Path]) -> "NgSpice":
        """This process's instance, created on first use."""
        if cls._instance is None:
            return cls(osdi)
        if tuple(osdi) != cls._instance.osdi:
            raise RuntimeError("this process's ngspice was loaded with other OSDI files")
        return cls._instance

    def _on_print(self, text: bytes, _id: int, _user) -> int:
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._log.append(line)
        return 0

    def _on_exit(self, status: int, unload: bool, quit_: bool, _id: int, _user) -> int:
        self._exited = True
        self._log.append(f"ngspice asked to exit with status {status}")
        return 0

    def _command(self, cmd: str) -> int:
        return self._lib.ngSpice_Command(cmd.encode())

    def _version(self) -> str:
        self._log.clear()
        self._command("version -s")
        text = " ".join(self._log)
        m = re.search(r"ngspice-(\S+)", text)
        return m.group(1) if m else text.strip()

    def run(self, deck: str, measures: list[str], waves: tuple[str, ...] = (),
            optional: tuple[str, ...] = (), final: bool = False) -> RunResult:
        """Load `deck`, run it, and return the named `.meas` results (and the named vectors, with
        `time`, if asked; with `final`, every circuit node's voltage at the last time point, for a
        later deck to start from); raise on any failure. A measurement named in `optional` may find
        nothing (a search trial whose output never switched): its value is then None, never a number."""
        self._log.clear()
        lines = [line.encode() for line in deck.splitlines()]
        array = (C.c_char_p * (len(lines) + 1))(*lines, None)
        try:
            if self._lib.ngSpice_Circ(array) != 0 or self._exited:
                raise SpiceError("ngspice could not load the deck", log=self._log)
            self._check("ngspice rejected the deck")
            start = time.perf_counter()
            status = self._command("run")
            seconds = time.perf_counter() - start
            if status != 0 or self._exited:
                raise SpiceError("ngspice run failed", log=self._log)
            self._check("ngspice reported a failure", optional)
            vectors = {name: self._vector(name) for name in (("time",) + tuple(waves) if waves else ())}
            values = self._measures(measures, optional)
            return RunResult(values, seconds, vectors, self._final_nodes() if final else {}, *self._effort())
        finally:
            self._command("destroy all")
            self._command("remcirc")
            self._command("delete all")     # a deck's `stop when` must not outlive it
            self._exited = False

    def _effort(self) -> tuple[int, int]:
        """Newton iterations and time points of the transient just run."""
        self._log.clear()
        self._command("rusage traniter tranpoints")
        text = " ".join(self._log)
        found = [re.search(rf"{what}\s*=\s*(\d+)", text) for what in ("iterations", "timepoints")]
        if not all(found):
            raise SpiceError("ngspice gave no iteration count", log=self._log)
        return int(found[0].group(1)), int(found[1].group(1))

    def _vector(self, name: str) -> np.ndarray:
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"no vector {name} in the run", log=self._log)
        v = info.contents
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def _final_nodes(self) -> dict[str, float]:
        """Circuit nodes of the current plot at its last point: not time, branch currents or the model's
        internal nodes (their names hold '#'; the operating point of the next deck solves them)."""
        names = self._lib.ngSpice_AllVecs(self._lib.ngSpice_CurPlot())
        nodes, k = {}, 0
        while names[k]:
            name = names[k].decode()
            k += 1
            if name != "time" and "#" not in name:
                nodes[name] = float(self._vector(name)[-1])
        if not nodes:
            raise SpiceError("the run saved no node voltages", log=self._log)
        return nodes

    def _check(self, what: str, optional: tuple[str, ...] = ()) -> None:
        allowed = re.compile(rf"^\.meas\w* \w+ ({'|'.join(map(re.escape, optional))}) .*failed!?$", re.I) \
            if optional else None
        bad = [line for line in self._log if _FATAL.search(line) and not _BENIGN.search(line)
               and not (allowed and allowed.match(line.strip()))]
        if bad:
            raise SpiceError(f"{what}: {bad[0].strip()}", log=self._log)

    def _measures(self, names: list[str], optional: tuple[str, ...] = ()) -> dict[str, float | None]:
        values: dict[str, float | None] = {}
        for name in names:
            pattern = _meas_line(name)
            found = [m.group(1) for line in self._log if (m := pattern.match(line.strip()))]
            if not found and name in optional:
                values[name] = None
                continue
            if not found:
                raise SpiceError(f"measurement {name} produced no value", log=self._log)
            try:
                value = float(found[-1])
            except ValueError:
                raise SpiceError(f"measurement {name} gave {found[-1]!r}", log=self._log) from None
            if not math.isfinite(value):
                raise SpiceError(f"measurement {name} is {value}", log=self._log)
            values[name] = value
        return values
