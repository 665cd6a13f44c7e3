"""The decks Igra writes for three cells, as text: the golden of tests/unit/test_golden_decks.py.

    .venv/bin/python tests/decks.py      # rewrites tests/cases/decks/ (only when a deck is meant to change)

Per cell, the characteriser's decks (confirmation, one pin's capacitance, the first delay group's first
grid point, a constraint table's settling walk and its first trial) and the independent experiment's
(a delay, a capacitance and a check entry of the committed R TT sample library), each the first deck
its task writes. No deck is run: the text alone is compared. The kit's folders are written as
$PDK_ROOT and $FLOW_HOME, so that the golden holds on any machine with the kit.
"""
from __future__ import annotations

import hashlib
import os
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
GOLDEN = REPO / "tests" / "cases" / "decks"
CELLS = ("DFFHQNx1", "DHLx2", "AOI21xp5")
SAMPLE = REPO / "samples" / "asap7_R_TT"
TRIAL_TAU = 20e-12     # s: the τ of the constraint trial written (any value gives a deck)


def _portable(text: str) -> str:
    """The kit's folders by their variables; the cell's subcircuits (the kit's netlist, copied through)
    as one line with their sha256, so that the golden stays small and still catches any change."""
    for var in ("PDK_ROOT", "FLOW_HOME"):
        text = text.replace(os.environ[var], f"${var}")
    blocks = lambda m: (f"* subcircuits: {m.group(0).count(chr(10))} lines, sha256 "
                        f"{hashlib.sha256(m.group(0).encode()).hexdigest()}\n")
    return re.sub(r"(?ms)(?:^\.subckt .*?^\.ends\s*?\n)+", blocks, text)


def characteriser_decks(cell: str) -> dict[str, str]:
    from igra.arcs import Role
    from igra.characterize import Characterizer, Options
    from igra.confirm import confirmation_task
    from igra.decks import render
    from igra.measure.capacitance import capacitance_task
    from igra.measure.constraint import CheckRun, TableTask
    from igra.measure.delay import delay_task
    from igra.stimulus import toggle_walk, walk

    ch = Characterizer(Options(cells=[cell]))
    rec, path = ch.recognise(cell)
    bench, pace = ch.bench(rec, path), ch.pace
    slews, loads = ch.template.indices
    out = {"confirmation": confirmation_task(rec, bench, pace, pace.fast_slew, max(loads))[0].deck}
    pin = rec.pins.inputs[0]
    out[f"capacitance-{pin}"] = capacitance_task(bench, toggle_walk(rec.machine, pin), pin, ch.capacitance_slew,
                                                 min(loads), pace, f"{rec.cell} {pin} capacitance").deck
    arc = next(a for a in rec.arcs if a.timing_type.role is Role.DELAY)
    events = list(dict.fromkeys(e for _, evs in arc.probes for e in evs))[:2]
    out["delay"] = delay_task(bench, walk(rec.machine, events), slews[0], loads[0], pace, f"{rec.cell} delay").deck
    check = next((a for a in rec.arcs if a.timing_type.role is Role.CHECK), None)
    if check is not None:
        chk = check.probes[0][1][0]
        grid = ch.check_template(check).indices
        r_slew = grid[1][0] if len(grid) > 1 else 0.0
        task = TableTask(bench, ch.scenario(rec, chk), grid[0], (r_slew,), pace, min(loads), f"{rec.cell} check",
                         ch.conventions.time_scale)
        out["constraint-settling"] = render(bench, task.settling()[0])
        trial = CheckRun(bench, task.scen, grid[0][0], r_slew, pace, min(loads), f"{rec.cell} check", ())
        out["constraint-trial"] = trial.deck(TRIAL_TAU)[0]
    return out


def independent_decks(cell: str) -> dict[str, str]:
    from igra.kit import Kit
    from igra.verify import independent as iv
    from igra.verify.independent import plan as iv_plan, run as iv_run, tasks as iv_tasks

    lib = iv.Library.read(SAMPLE / f"{cell}.lib")
    kit = Kit.from_env("R", "TT")
    b, c = iv_tasks.bench(lib, kit, lib.groups[0].cell), lib.cells[lib.groups[0].cell]
    picks = iv_run.sample(lib, 1)
    out = {}
    for kind, ps in sorted(picks.items()):
        g, t, at = ps[0]
        if kind == "capacitance" and "capacitance" not in out:
            task = iv_tasks.CapacitanceTask(b, c, g.pin, 10.0)
            plan = next(p for state in iv_plan.states(c) if (p := iv_plan.plan_to(c, {q: 0 for q in c.inputs}, state)))
            out["capacitance"] = b.deck(task.run(plan, 0, "every input low"))
        elif g.check is not None and "check" not in out:
            task = iv_tasks.CheckTask(b, g, t, at, tuple(iv_plan.check_probes(c, g, t)))
            out["check"] = b.deck(task.run(task.probes[0], task.value))
        elif g.check is None and kind != "capacitance" and "delay" not in out:
            events = iv_plan.delay_events(c, g, t == "rise")
            task = iv_tasks.DelayTask(b, g, at[0], at[1], tuple(events), iv_tasks.settling(lib, g.cell, at[1]))
            out["delay"] = b.deck(task.run(events[0]))
    return out


def decks() -> dict[str, str]:
    """Every golden deck: relative file name → text."""
    out = {}
    for cell in CELLS:
        for side, made in (("characteriser", characteriser_decks(cell)), ("independent", independent_decks(cell))):
            out.update({f"{cell}/{side}-{name}.sp": _portable(text) for name, text in made.items()})
    return out


if __name__ == "__main__":
    found = decks()
    for old in GOLDEN.rglob("*.sp"):   # a deck no longer written goes too
        old.unlink()
    for name, text in found.items():
        (GOLDEN / name).parent.mkdir(parents=True, exist_ok=True)
        (GOLDEN / name).write_text(text)
    print(f"{len(found)} decks written under {GOLDEN.relative_to(REPO)}", file=sys.stderr)
