"""What Igra writes to Liberty is what it measured: each delay table holds the events of its own output
direction, each constraint table the checks of its own constrained edge, and a written library reads
back with every table, index_1 and index_2 as built (a table whose values and indices all differ, so a
swap of rise and fall, of index_1 and index_2 or of rows and columns cannot go unseen)."""
from __future__ import annotations

import numpy as np
import pytest

from igra import netlist
from igra.arcs import Role
from igra.discover import recognise
from igra.liberty import compare, shipped
from igra.liberty.cell import build_cell
from igra.liberty.conventions import read_conventions
from igra.liberty.model import Table
from igra.liberty.writer import write_library

CELLS = ("NOR2xp33", "AOI21xp5", "DFFHQNx1", "DHLx2", "ICGx3", "SDFHx2", "DFFASRHQNx1")
RISING = {"cell_rise": True, "rise_transition": True, "cell_fall": False, "fall_transition": False}
CONSTRAINED = {"rise_constraint": True, "fall_constraint": False}


def rec_of(kit, cell):
    name = f"{cell}_ASAP7_75t_R"
    return recognise(netlist.read_cell(kit.netlist, name), name, kit.model_card)


@pytest.mark.parametrize("cell", CELLS)
def test_each_table_holds_the_events_of_its_own_direction(kit, cell):
    arcs = rec_of(kit, cell).arcs
    delay = [(a, n, evs) for a in arcs if a.timing_type.role is Role.DELAY for n, evs in a.probes]
    check = [(a, n, chks) for a in arcs if a.timing_type.role is not Role.DELAY for n, chks in a.probes]
    assert delay and {n for _, n, _ in delay} <= set(RISING)
    for arc, name, events in delay:
        assert {e.output_rising for e in events} == {RISING[name]}, (arc.key(), name)
    for arc, name, checks in check:
        if name in CONSTRAINED:
            assert {c.constrained_rising for c in checks} == {CONSTRAINED[name]}, (arc.key(), name)


SLEWS, LOADS = (5.0, 17.0), (0.72, 2.9, 11.5)      # index_1 of two points, index_2 of three, unequally spaced


def distinct(seed: int) -> np.ndarray:
    """A 2×3 table whose six values all differ and that no plane fits."""
    return np.array([[1.0, 2.5, 7.0], [3.0, 6.5, 15.0]]) * (1 + seed) + seed


def test_a_written_library_reads_back_as_built(kit, tmp_path):
    rec = rec_of(kit, "NOR2xp33")
    conv = read_conventions(kit.shipped_liberty("SEQ"))
    tables, built = {}, {}
    for i, arc in enumerate(a for a in rec.arcs if a.timing_type.role is Role.DELAY):
        tables[arc.key()] = [Table(n, "delay_template", (SLEWS, LOADS), distinct(4 * i + j))
                             for j, n in enumerate(arc.tables)]
        built |= {(arc.related_pin, arc.when, n): distinct(4 * i + j) for j, n in enumerate(arc.tables)}
    path = write_library(tmp_path / "nor2.lib", "nor2", conv, [build_cell(rec, conv, tables)], [])
    read = {}
    for a in compare.shipped_arcs(shipped.find_cell(path, rec.cell)):
        for name, group in a.tables.items():
            attr = {x.name: x.value for x in group.attributes}
            index = tuple(tuple(shipped.numbers(attr[f"index_{k}"][0] if isinstance(attr[f"index_{k}"], list)
                                                else attr[f"index_{k}"])) for k in (1, 2))
            assert index == (SLEWS, LOADS), (a.related_pin, name)
            read[(a.related_pin, a.when, name)] = shipped.table(group)
    assert read.keys() == built.keys() and len(built) == 8
    for key, values in built.items():
        np.testing.assert_allclose(read[key], values, rtol=1e-6, err_msg=str(key))
