"""The run of the check: entries sampled by kind with a fixed seed, their tasks in the pool, each answer
judged into findings; the static check of groups without `when`; and the entries the accuracy gate, the
off-grid check and the sign-off judge ask for one by one (`check_at`, `delays_at`)."""
from __future__ import annotations

import math
import random
from dataclasses import replace
from pathlib import Path
from typing import Callable

import numpy as np

from ...bounds import bound
from ...kit import Kit
from ...pool import run_tasks
from ...simulate import Setup
from .criterion import Finding, cap_consistent, delay_consistent
from .interpolation import sta_capacitance, sta_delays
from .library import Group, Library, Table, entry
from .plan import check_probes, delay_events
from .tasks import CapacitanceTask, CheckTask, DelayTask, bench, settling

RunTasks = Callable[[list, str], list]    # runs tasks in the caller's pool, with a label

WORST_TOLERANCE = bound("independent.worst_of_conditions").value   # a group without `when` against the largest
STA_CAP_TOLERANCE = bound("independent.sta_capacitance").value   # OpenSTA's pin capacitance against the text
FLOOR = bound("delay_floor").value                       # ps: a time is compared relative to at least this
SEED = 20261216


def between(rng: random.Random, index: tuple[float, ...]) -> float:
    """A value inside the index range but on none of its points (log-uniform)."""
    lo, hi = max(index[0], 1e-3), index[-1]
    while True:
        v = float(f"{math.exp(rng.uniform(math.log(lo), math.log(hi))):.3g}")
        if all(abs(v - x) > 1e-6 * max(abs(x), 1e-9) for x in index):
            return v


def kinds(lib: Library) -> dict[str, list]:
    """Every entry of the library by kind: (group, direction) of delay groups, capacitance groups,
    (group, table) of checks."""
    found: dict[str, list] = {}
    for g in lib.groups:
        if g.timing_type == "capacitance":
            found.setdefault("capacitance", []).append((g, ""))
        elif g.check is not None:
            for name in g.tables:
                found.setdefault(f"{g.timing_type} {name}", []).append((g, name))
        else:
            for d, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
                if name in g.tables:
                    found.setdefault(f"{g.timing_type} {d}", []).append((g, d))
    return found


def sample(lib: Library, points: int, seed: int = SEED, only: str | None = None) -> dict[str, list]:
    """`points` entries of each kind (whose name contains `only`, if given), each at one point drawn with
    a fixed seed: tables taken in a shuffled order, in turn; a grid point for a check, a point off the
    grid for a delay."""
    out = {}
    for kind, entries in sorted(kinds(lib).items()):
        if only and only not in kind and not any(only in g.label for g, _ in entries):
            continue
        if only:
            entries = [(g, t) for g, t in entries if only in kind or only in g.label]
        rng = random.Random(f"{seed}:{kind}")
        order = entries[:]
        rng.shuffle(order)
        picks = []
        for k in range(min(points, 4 * len(order))):
            g, t = order[k % len(order)]
            if kind == "capacitance":
                if k >= len(order):
                    break
                picks.append((g, t, ()))
            elif g.check is not None:
                table = g.tables[t]
                picks.append((g, t, tuple(rng.randrange(len(i)) for i in table.index)))
            else:
                table = g.tables["cell_rise" if t == "rise" else "cell_fall"]
                picks.append((g, t, tuple(between(rng, i) for i in table.index)))
        out[kind] = picks
    return out


def worst_of_conditionals(lib: Library) -> list[Finding]:
    """Every table of a group without `when` that has conditional siblings (same pins and timing_type,
    or a delay group's combinational_rise/fall) against the largest of their same tables."""
    out = []
    delay = lambda tt: tt.startswith("combinational")
    for g in lib.groups:
        if g.when or g.timing_type == "capacitance":
            continue
        family = [s for s in lib.groups if s.when and s.cell == g.cell and s.pin == g.pin and s.related == g.related
                  and (s.timing_type == g.timing_type or (delay(g.timing_type) and delay(s.timing_type)))]
        for name, table in g.tables.items():
            peers = [s.tables[name] for s in family if name in s.tables and s.tables[name].index == table.index]
            if not peers:
                continue
            worst = np.max([p.values for p in peers], axis=0)
            gap = np.abs(table.values - worst) / np.maximum(np.abs(worst), FLOOR)
            k = np.unravel_index(int(np.argmax(gap)), gap.shape)
            at = tuple(table.index[i][j] for i, j in enumerate(k))
            ok = bool(gap[k] <= WORST_TOLERANCE)
            out.append(Finding(g, f"{name} (worst of the conditional groups)", at, float(table.values[k]),
                               float(worst[k]), ok, "" if ok else "not the worst of the conditional tables"))
    return out


def kind_of(g: Group, table: str) -> str:
    if g.timing_type == "capacitance":
        return "capacitance"
    return f"{g.timing_type} {table}"


def verify(path: Path, kit: Kit, points: int, jobs: int, work: Path, seed: int = SEED,
           only: str | None = None, picks: dict | None = None) -> list[Finding]:
    """Every sampled entry of the library at `path` against its independent experiment; or the entries
    `picks` names (kind → [(group, table or direction, point)], see `sample`), and no static check."""
    lib = Library.read(Path(path))
    chosen = picks is not None
    picks = picks if chosen else sample(lib, points, seed, only)
    benches = {c: bench(lib, kit, c) for c in sorted({g.cell for ps in picks.values() for g, _, _ in ps})}
    tasks, where = [], []
    for kind, ps in picks.items():
        for g, t, at in ps:
            b, cell = benches[g.cell], lib.cells[g.cell]
            if kind == "capacitance":
                slews = next(t_.index[0] for x in lib.groups if x.cell == g.cell for t_ in x.tables.values()
                             if isinstance(t_, Table) and t_.name.startswith("cell_"))
                tasks.append(CapacitanceTask(b, cell, g.pin, slews[len(slews) // 2]))
            elif g.check is not None:
                tasks.append(CheckTask(b, g, t, at, tuple(check_probes(cell, g, t))))
            else:
                tasks.append(DelayTask(b, g, at[0], at[1], tuple(delay_events(cell, g, t == "rise")),
                                       settling(lib, g.cell, at[1])))
            where.append((kind, g, t, at))
    setup = Setup(kit.model_card, kit.osdi, work / "cache.sqlite", work / "failed-decks")
    answers = run_tasks(setup, tasks, jobs, "independent check")
    findings = [] if chosen else worst_of_conditionals(lib)
    delays: dict[Group, list] = {}
    for (kind, g, t, at), task, answer in zip(where, tasks, answers):
        if kind == "capacitance":
            findings += _capacitance(lib, g, answer)
        elif g.check is not None:
            findings.append(answer)
        else:
            delays.setdefault(g, []).append((t, at, answer))
    for g, rows in delays.items():
        sta = sta_delays(lib, g, [at for _, at, _ in rows])
        for (d, at, answer), s in zip(rows, sta):
            findings += _delay(g, d, at, answer, s)
    return findings


def _delay(g: Group, d: str, at: tuple, answer: list, sta: dict) -> list[Finding]:
    if not answer:
        return [Finding(g, f"cell_{d}", at, math.nan, None, False, "no condition switches the output")]
    bad = [(e, why) for e, _, _, why in answer if why]
    out = []
    for k, name in enumerate((f"cell_{d}", f"{d}_transition")):
        if d not in sta:
            out.append(Finding(g, name, at, math.nan, None, False, "OpenSTA reports no such edge"))
            continue
        direct = max(a[1 + k] for a in answer) if not bad else None
        if bad:
            out.append(Finding(g, name, at, sta[d][k], None, False, f"{bad[0][0].condition}: {bad[0][1]}",
                               len(answer)))
            continue
        ok = delay_consistent(sta[d][k], direct)
        out.append(Finding(g, name, at, sta[d][k], direct, ok, "" if ok else
                           f"OpenSTA {sta[d][k]:.4g} against {direct:.4g} (worst of {len(answer)} conditions)",
                           len(answer)))
    return out


def _capacitance(lib: Library, g: Group, answer: list) -> list[Finding]:
    """rise/fall_capacitance against the largest measured, a range's ends against the smallest and the
    largest; and the capacitance OpenSTA reads (its `capacitance` property: the top of the rise range
    where there is one, else rise_capacitance) against the library's text."""
    failed = [a[0] for a in answer if not math.isfinite(a[1])]
    if failed:
        return [Finding(g, "capacitance", (), g.tables.get("capacitance", math.nan), None, False, failed[0])]
    out = []
    for k, d in enumerate(("rise", "fall")):
        name = f"{d}_capacitance"
        measured = [a[1 + k] for a in answer]
        if name not in g.tables or not measured:
            continue
        claims = [(name, g.tables[name], max(measured))]
        if f"{name}_range" in g.tables:
            low, high = g.tables[f"{name}_range"]
            claims += [(f"{name}_range low", low, min(measured)), (f"{name}_range high", high, max(measured))]
        for label, claimed, found in claims:
            ok = cap_consistent(claimed, found)
            out.append(Finding(g, label, (), claimed, found, ok, "" if ok else
                               f"{len(measured)} conditions measured: {min(measured):.4g} to {max(measured):.4g}",
                               len(measured)))
    sta = sta_capacitance(lib, g.cell, g.pin)
    claimed = g.tables["rise_capacitance_range"][1] if "rise_capacitance_range" in g.tables else \
        g.tables.get("rise_capacitance", g.tables.get("capacitance"))
    ok = abs(sta - claimed) <= STA_CAP_TOLERANCE * max(claimed, 1e-9)
    out.append(Finding(g, "capacitance read by OpenSTA", (), claimed, sta, ok, "" if ok else
                       f"OpenSTA reads {sta:.6g}"))
    return out


def check_at(library: Path, kit: Kit, cell: str, pin: str, related: str, timing_type: str, table: str,
             slews: tuple[float, float], value: float) -> CheckTask:
    """The experiment of one constraint off its table's grid, as one task for the pool: the group
    (cell, pin, related pin, timing_type, no `when`) of the library at `library`, its `table` held as the
    single point `value` at the (constrained, related) pin transitions `slews` (library units). The
    task's Finding holds the ±δ verdict of `value` and the threshold found by bisection."""
    lib = Library.read(library)
    g = entry(lib, cell, pin, related, timing_type)
    t = g.tables[table]
    variables = lib.header.templates.get(t.template, ("constrained_pin_transition", "related_pin_transition"))
    index = tuple((slews[0],) if v == "constrained_pin_transition" else (slews[1],) for v in variables)
    one = replace(g, tables={table: Table(table, t.template, index, np.array(value).reshape((1,) * len(index)))})
    return CheckTask(bench(lib, kit, g.cell), one, table, (0,) * len(index),
                     tuple(check_probes(lib.cells[g.cell], one, table)))


def delays_at(picks: list[tuple[Library, Group, float, float]], kit: Kit, run: RunTasks) -> list[tuple[dict, dict]]:
    """Per (library, delay group, slew, load): the direct runs' (delay, transition) per output direction
    ("rise"/"fall"), the worst over every condition the group covers (nan where a run failed or the
    output did not switch), and OpenSTA's interpolation of the group there; library units."""
    tasks, where = [], []
    for lib, g, slew, load in picks:
        b, cell = bench(lib, kit, g.cell), lib.cells[g.cell]
        for d in ("rise", "fall"):
            if f"cell_{d}" in g.tables:
                tasks.append(DelayTask(b, g, slew, load, tuple(delay_events(cell, g, d == "rise")),
                                       settling(lib, g.cell, load)))
                where.append(d)
    answers = iter(zip(where, run(tasks, "off-grid check")))
    out = []
    for lib, g, slew, load in picks:
        direct = {}
        for d in ("rise", "fall"):
            if f"cell_{d}" in g.tables:
                _, answer = next(answers)
                ok = answer and not any(why for *_, why in answer)
                direct[d] = tuple(max(a[1 + k] for a in answer) if ok else math.nan for k in range(2))
        out.append((direct, sta_delays(lib, g, [(slew, load)])[0]))
    return out
