"""`igra verify`: every kind of Liberty entry checked by an experiment of its own.

The check reads the library under test (liberty-parser), plans input sequences on the cell as the
library describes it (cell.py, plan.py), builds its own decks from the library's own header
(experiment.py, templates/) and runs them on the kit's netlist of the cell with ngspice (tasks.py). It
shares with the characteriser only the netlist reader, the kit, the engine and the pool (igra.netlist,
igra.kit, igra.spice and igra.simulate, igra.pool), besides the specification's bounds and the
OpenSTA runner; tests/unit/test_layers.py fails on any other import from igra. Other modules use only
the names below.

- Delay groups (cell_rise/cell_fall with rise/fall_transition, every timing_type): a direct run at
  points off the grid, under every input assignment (and stored value) the group covers in which the
  related edge switches the output; the largest over them against OpenSTA's interpolation of the
  group (interpolation.py), within DELAY_TOLERANCE.
- Capacitance: the charge into the pin over each of its edges under every assignment of the other
  inputs; the largest within CAP_TOLERANCE of rise/fall_capacitance, the smallest of the range's
  lower end, and OpenSTA's `capacitance` the larger of the two.
- Constraints (setup, hold, recovery, removal, non_seq_*) and min_pulse_width, at grid points: the
  run with the table value + δ passes under every condition the group covers (and, for an
  asynchronous pin, after every history), the run with value − δ fails under at least one, with
  δ = max(DELTA_FLOOR, DELTA_SHARE · |value|). A run passes when the pulse (for min_pulse_width) reaches
  within FINAL of its rail at the pin, the output ends within FINAL of VDD of the rail the library's
  function predicts for the passing order, and, where it switches, its delay from the edge that
  switches it is at most (1 + BOUND) of the same delay with the two edges far apart; where it must
  not switch, it never strays more than FINAL of VDD (criterion.py). The independent threshold is then
  found by bisection (HALVINGS) for the report.
- A group without `when` that has conditional siblings holds the worst of them at every point (of its
  grid that their grids hold too; a table whose grid shares no point with theirs is inconsistent).
- Nothing passes unmeasured: a library, `only` or `points` that leaves no entry raises NothingChecked;
  an entry whose runs measured nothing is an inconsistent finding.

library.py the library under test; cell.py the cell it describes; experiment.py its header and decks;
plan.py the stimuli; criterion.py the verdicts; tasks.py the benches and pool tasks; interpolation.py
OpenSTA's reading; run.py the whole check and the single entries others ask for; report.py the report (`markdown`).
"""
from .criterion import Finding, resolution
from .library import SETUP_LIKE, Group, Library, Table
from .report import corner_of, markdown
from .run import SEED, NothingChecked, between, check_at, delays_at, verify

__all__ = ["Finding", "Group", "Library", "NothingChecked", "SEED", "SETUP_LIKE", "Table", "between", "check_at",
           "corner_of", "delays_at", "markdown", "resolution", "verify"]
