"""The run of the check: entries sampled by kind with a fixed seed, their tasks in the pool, each answer
judged into findings; the static check of groups without `when`; and the entries the accuracy gate, the
off-grid check and the sign-off judge ask for one by one (`check_at`, `delays_at`). Nothing is passed
unmeasured: a library or a choice (`only`, `points`) that leaves no entry to check raises NothingChecked,
and an entry whose runs measured nothing is an inconsistent finding that says so."""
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


class NothingChecked(ValueError):
    """The library under test, or the choice of its entries, leaves nothing to measure; the message names
    the library and why."""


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
    grid for a delay. NothingChecked when no entry would be drawn: `points` below 1, a library without
    entries, or `only` in no kind of entry and no group's name."""
    every = kinds(lib)
    if points < 1:
        raise NothingChecked(f"{lib.path}: {points} entries per kind of entry leave nothing to measure")
    if not every:
        raise NothingChecked(f"{lib.path} holds no entry the independent experiment checks (no timing group, "
                             "no input pin): nothing measured")
    out = {}
    for kind, entries in sorted(every.items()):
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
    if not out:
        raise NothingChecked(f"--only {only!r} names no entry of {lib.path}: no kind of entry (e.g. "
                             f"{min(every)!r}) and no group (e.g. {lib.groups[0].label!r}) holds it")
    return out


def _grid(table: Table) -> str:
    return " × ".join("(" + ", ".join(f"{x:g}" for x in axis) + ")" for axis in table.index)


def _position(axis: tuple[float, ...], x: float) -> int | None:
    hit = np.flatnonzero(np.isclose(axis, x, rtol=1e-9, atol=0))
    return int(hit[0]) if hit.size else None


def _shared(table: Table, peers: list[Table]) -> tuple[list, list[list]] | None:
    """The points of `table`'s grid that every peer's grid holds too: per axis, their positions in
    `table` and in each peer; None where an axis shares no value (or the tables differ in axes)."""
    if any(len(p.index) != len(table.index) for p in peers):
        return None
    own, theirs = [], [[] for _ in peers]
    for k, axis in enumerate(table.index):
        found = [[_position(p.index[k], x) for p in peers] for x in axis]
        keep = [i for i, at in enumerate(found) if None not in at]
        if not keep:
            return None
        own.append(keep)
        for j in range(len(peers)):
            theirs[j].append([found[i][j] for i in keep])
    return own, theirs


def worst_of_conditionals(lib: Library) -> list[Finding]:
    """Every table of a group without `when` that has conditional siblings (same pins and timing_type,
    or a delay group's combinational_rise/fall) against the largest of their same tables, at every point
    of its grid that each sibling's grid holds too: equality to a largest taken point by point is defined
    only where each table holds a characterised value (between its grid points a table gives an
    interpolation, whose error the bound does not allow for). Judged at part of its grid, the finding
    says at how many points; where the grids share no point, it is an inconsistency naming the group
    and the grids."""
    out = []
    delay = lambda tt: tt.startswith("combinational")
    for g in lib.groups:
        if g.when or g.timing_type == "capacitance":
            continue
        family = [s for s in lib.groups if s.when and s.cell == g.cell and s.pin == g.pin and s.related == g.related
                  and (s.timing_type == g.timing_type or (delay(g.timing_type) and delay(s.timing_type)))]
        for name, table in g.tables.items():
            siblings = [s for s in family if name in s.tables]
            if not siblings:
                continue
            shared = _shared(table, [s.tables[name] for s in siblings])
            label = f"{name} (worst of the conditional groups)"
            if shared is None:
                grids = "; ".join(f"{s.label}: {_grid(s.tables[name])}" for s in siblings)
                out.append(Finding(g, label, (), math.nan, None, False, f"not judged: its grid {_grid(table)} "
                                   f"shares no point with the grids of its conditional tables ({grids})"))
                continue
            own, theirs = shared
            values = table.values[np.ix_(*own)]
            peers = [s.tables[name].values[np.ix_(*ix)] for s, ix in zip(siblings, theirs)]
            if values.size < table.values.size:
                label = f"{name} (worst of the conditional groups, at the {values.size} of {table.values.size} " \
                        "grid points their grids share)"
            worst = np.max(peers, axis=0)
            gap = np.abs(values - worst) / np.maximum(np.abs(worst), FLOOR)
            k = np.unravel_index(int(np.argmax(gap)), gap.shape)
            at = tuple(table.index[i][own[i][j]] for i, j in enumerate(k))
            ok = bool(gap[k] <= WORST_TOLERANCE)
            out.append(Finding(g, label, at, float(values[k]), float(worst[k]), ok,
                               "" if ok else "not the worst of the conditional tables"))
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
    if not any(picks.values()):
        raise NothingChecked(f"{path}: no entry picked: nothing measured")
    benches = {c: bench(lib, kit, c) for c in sorted({g.cell for ps in picks.values() for g, _, _ in ps})}
    tasks, where, unmeasured = [], [], []
    for kind, ps in picks.items():
        for g, t, at in ps:
            b, cell = benches[g.cell], lib.cells[g.cell]
            if kind == "capacitance":
                slews = next((t_.index[0] for x in lib.groups if x.cell == g.cell for t_ in x.tables.values()
                              if isinstance(t_, Table) and t_.name.startswith("cell_")), None)
                if slews is None:
                    unmeasured.append(Finding(g, "capacitance", (), math.nan, None, False, "no cell_rise or cell_fall "
                                              "table of the cell gives a transition to drive the pin with: nothing measured"))
                    continue
                tasks.append(CapacitanceTask(b, cell, g.pin, slews[len(slews) // 2]))
            elif g.check is not None:
                tasks.append(CheckTask(b, g, t, at, tuple(check_probes(cell, g, t))))
            else:
                tasks.append(DelayTask(b, g, at[0], at[1], tuple(delay_events(cell, g, t == "rise")),
                                       settling(lib, g.cell, at[1])))
            where.append((kind, g, t, at))
    setup = Setup(kit.model_card, kit.osdi, work / "cache.sqlite", work / "failed-decks")
    answers = run_tasks(setup, tasks, jobs, "independent check") if tasks else []
    findings = unmeasured + ([] if chosen else worst_of_conditionals(lib))
    delays: dict[Group, list] = {}
    for (kind, g, t, at), task, answer in zip(where, tasks, answers, strict=True):
        if kind == "capacitance":
            findings += _capacitance(lib, g, answer)
        elif g.check is not None:
            findings.append(answer)
        else:
            delays.setdefault(g, []).append((t, at, answer))
    for g, rows in delays.items():
        sta = sta_delays(lib, g, [at for _, at, _ in rows])
        for (d, at, answer), s in zip(rows, sta, strict=True):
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
        direct = float(np.max([a[1 + k] for a in answer])) if not bad else None    # a NaN run stays NaN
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
    """rise/fall_capacitance (where the pin lacks one, its `capacitance` in its place) against the largest
    measured, a range's ends against the smallest and the largest; and the capacitance OpenSTA reads (its
    `capacitance` property: the top of the rise range where there is one, else rise_capacitance) against
    the library's text. A pin with no condition measured, or with no capacitance to judge, is inconsistent."""
    failed = [a[0] for a in answer if not (math.isfinite(a[1]) and math.isfinite(a[2]))]
    if failed:
        return [Finding(g, "capacitance", (), g.tables.get("capacitance", math.nan), None, False, failed[0])]
    if not answer:
        return [Finding(g, "capacitance", (), g.tables.get("capacitance", math.nan), None, False,
                        "no assignment of the other inputs could be planned: nothing measured")]
    out = []
    for k, d in enumerate(("rise", "fall")):
        name = f"{d}_capacitance"
        measured = [a[1 + k] for a in answer]
        if name in g.tables:
            claims = [(name, g.tables[name], max(measured))]
        elif "capacitance" in g.tables:
            claims = [(f"capacitance ({d})", g.tables["capacitance"], max(measured))]
        else:
            continue
        if f"{name}_range" in g.tables:
            low, high = g.tables[f"{name}_range"]
            claims += [(f"{name}_range low", low, min(measured)), (f"{name}_range high", high, max(measured))]
        for label, claimed, found in claims:
            ok = cap_consistent(claimed, found)
            out.append(Finding(g, label, (), claimed, found, ok, "" if ok else
                               f"{len(measured)} conditions measured: {min(measured):.4g} to {max(measured):.4g}",
                               len(measured)))
    if not out:
        return [Finding(g, "capacitance", (), math.nan, None, False,
                        "the pin has no capacitance, rise_capacitance or fall_capacitance: nothing judged")]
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
                direct[d] = tuple(float(np.max([a[1 + k] for a in answer])) if ok else math.nan for k in range(2))
        out.append((direct, sta_delays(lib, g, [(slew, load)])[0]))
    return out
