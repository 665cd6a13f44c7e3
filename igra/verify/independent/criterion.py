"""The criterion: what a run expects, when it passes, the ±δ verdict of a constraint, the tolerances of
delays and capacitances, and a finding (one checked entry's verdict with its figures)."""
from __future__ import annotations

from dataclasses import dataclass

from ...bounds import bound
from .library import Group

DELAY_TOLERANCE = bound("offgrid").value                 # a direct run against OpenSTA's interpolation
CAP_TOLERANCE = bound("independent.capacitance").value   # measured capacitance against the library's
DELTA_FLOOR = bound("independent.delta_floor").value     # ps: the smallest δ of the ±δ verdict
DELTA_SHARE = bound("independent.delta_share").value     # of |value|
FINAL = bound("constraint_criterion.final").value        # of VDD
BOUND = bound("constraint_criterion.push_out").value     # push-out over the relaxed delay that still passes
HALVINGS = 5              # bisection steps for the independent threshold


@dataclass(frozen=True)
class Expect:
    """What the library predicts for an experiment with two edges (A then B, τ apart) on one output."""

    output: str
    before: int
    after: int
    trigger: int | None       # the edge (0: A, 1: B) after which the output switches; None: it must not
    through: bool = False     # the output copies a pulse and ends where it began
    pulse_high: bool | None = None   # a pulse's level (for min_pulse_width), else None


def judge(expect: Expect, values: dict, relaxed: float | None, vdd: float) -> tuple[bool, str]:
    """Pass/fail of one run, with the reason it fails (see the module's criterion)."""
    if expect.pulse_high is not None and abs(values["swing"] - expect.pulse_high * vdd) > FINAL * vdd:
        return False, f"the pulse reaches {values['swing']:.3f} V at the pin"
    if values["fin"] is None or abs(values["fin"] - expect.after * vdd) > FINAL * vdd:
        return False, f"the output ends at {values['fin']:.3f} V" if values["fin"] is not None else "no end level"
    if expect.trigger is None:
        stray = max(abs(values["hi"] - expect.after * vdd), abs(values["lo"] - expect.after * vdd))
        return (stray <= FINAL * vdd), f"the output strays {stray:.3f} V"
    if expect.through:
        peak = values["hi"] if expect.before == 0 else values["lo"]
        if abs(peak - (1 - expect.before) * vdd) > FINAL * vdd:
            return False, f"the output's pulse reaches {peak:.3f} V"
    d = values["d"]
    if d is None:
        return False, "the output does not switch"
    if relaxed is not None and d > (1 + BOUND) * relaxed:
        return False, f"delay {d * 1e12:.2f} ps > {1 + BOUND:g} x {relaxed * 1e12:.2f} ps"
    return True, ""


def delta(value: float) -> float:
    return max(DELTA_FLOOR, DELTA_SHARE * abs(value))


def resolution(value: float) -> float:
    """How near the bisection brings the threshold of a check whose library value is `value`: 2δ/2^HALVINGS."""
    return 2 * delta(value) / 2 ** HALVINGS


def constraint_verdict(plus: list[bool], minus: list[bool]) -> tuple[bool, str]:
    """The ±δ verdict at one point, over every condition and history: pass at +δ under all of them,
    fail at −δ under at least one."""
    if not all(plus):
        return False, f"fails at +δ under {plus.count(False)} of {len(plus)} conditions (optimistic)"
    if all(minus):
        return False, "passes at −δ under every condition (pessimistic)"
    return True, ""


def delay_consistent(table: float, direct: float) -> bool:
    return abs(table - direct) <= DELAY_TOLERANCE * abs(direct)


def cap_consistent(table: float, measured: float) -> bool:
    return abs(table - measured) <= CAP_TOLERANCE * abs(measured)


@dataclass
class Finding:
    """One checked entry at one point: consistent or not, with the figures and the cause."""

    group: Group
    table: str
    point: tuple
    library: float
    independent: float | None
    consistent: bool
    reason: str = ""
    runs: int = 0

    @property
    def kind(self) -> str:
        return f"{self.group.timing_type} {self.table}" if self.group.timing_type != "capacitance" else self.table

    @property
    def distance(self) -> float | None:
        return None if self.independent is None else self.library - self.independent

    def __str__(self) -> str:
        at = ", ".join(f"{x:g}" for x in self.point)
        ind = "—" if self.independent is None else f"{self.independent:.4g}"
        return (f"{self.group.label} {self.table} at ({at}): library {self.library:.4g}, independent {ind}"
                + ("" if self.consistent else f": {self.reason}"))
