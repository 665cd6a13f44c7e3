"""Every interpolation Igra relies on, tried off the grid in both axes and in the last interval of each,
on tables whose values all differ and fit no plane (tests/cases/interpolation/tables.lib: 4 slews by 3
loads, both unequally spaced, and a driver waveform whose rows are not proportional to their
transitions): OpenSTA's lookup of a delay table as the off-grid check asks for it, the off-grid points,
the load column of a settling time, the driver waveform between and beyond its rows, and the times at
which an edge crosses a level. Where a table can be read the wrong way round (index_1 for index_2, rows
for columns, an extrapolation for an interpolation) the test shows that reading gives other numbers."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from igra.decks import Bench, Transient, render
from igra.liberty import model
from igra.liberty.conventions import read_conventions
from igra.liberty.writer import library_text
from igra.measure.constraint import CheckRun
from igra.decks.meas import Delay, Transition
from igra.spice import NgSpice
from igra.verify import offgrid
from igra.verify.independent import experiment
from igra.verify import independent as iv
from igra.verify.independent import interpolation as iv_interpolation, tasks as iv_tasks
from igra.verify.pathcheck import crossings
from igra.waveform import Edge, InputShape

CASE = Path(__file__).resolve().parents[1] / "cases" / "interpolation" / "tables.lib"
CELL = "TBLINVx1"
PS = 1e-12
VDD = 0.7
SLEWS, LOADS = (4.0, 11.0, 37.0, 96.0), (0.6, 2.3, 8.1)
POINTS = {                                # (input transition ps, load fF): on no grid line of either axis
    "inside": (20.0, 1.1),                # the middle slew interval, the first load interval
    "last-both": (70.0, 4.5),             # the last interval of both axes
    "last-slew": (61.0, 1.6),
    "last-load": (9.0, 4.0),
    "beyond": (130.0, 9.5),               # past both axes: extrapolated from the last grid cell
}
FRACTIONS = (0.0, 0.2, 0.45, 0.7, 1.0)    # the case's driver waveform: index_2, and its rows by index_1
ROWS = {3.0: (0.05, 1.4, 3.2, 5.3, 8.9), 14.0: (0.15, 3.1, 8.4, 14.9, 27.3), 50.0: (0.45, 10.6, 27.9, 52.4, 95.1)}
THRESHOLD = {True: 0.8, False: 0.6}       # the case's input thresholds (a falling edge at 60 % has done 40 %)


def interval(axis, x: float) -> tuple[int, float]:
    """The interval of `axis` that holds x (outside the axis: the first or the last one) and x's share of it."""
    k = min(max(int(np.searchsorted(axis, x)) - 1, 0), len(axis) - 2)
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def lookup(index, values, x1: float, x2: float) -> float:
    """Liberty's lookup of a 2-D table: bilinear in the grid cell around (x1, x2), extrapolated from the
    edge cell outside the grid."""
    (i, a), (j, b) = interval(index[0], x1), interval(index[1], x2)
    v = np.asarray(values)
    return float((1 - a) * (1 - b) * v[i, j] + a * (1 - b) * v[i + 1, j] + (1 - a) * b * v[i, j + 1]
                 + a * b * v[i + 1, j + 1])


def row(slew: float) -> np.ndarray:
    """The driver waveform's times (ps) at `slew`: linear between the two rows around it, extrapolated
    from the two nearest outside."""
    k, share = interval(sorted(ROWS), slew)
    lo, hi = (np.array(ROWS[s]) for s in sorted(ROWS)[k:k + 2])
    return lo + share * (hi - lo)


def when(times, fraction: float) -> float:
    """When a waveform of these times (at FRACTIONS of its swing) has done `fraction` of it."""
    k, share = interval(FRACTIONS, fraction)
    return times[k] + share * (times[k + 1] - times[k])


@pytest.fixture(scope="module")
def case() -> iv.Library:
    return iv.Library.read(CASE)


def timing(lib: iv.Library) -> iv.Group:
    return next(g for g in lib.groups if g.timing_type == "combinational")


# --- the tables as Igra reads and writes them, and OpenSTA's lookup of them --------------------------
def test_a_table_reads_with_index_1_down_its_rows(case):
    tables = timing(case).tables
    assert {name: t.index for name, t in tables.items()} == {name: (SLEWS, LOADS) for name in tables}
    rise = tables["cell_rise"].values
    assert (rise[0, 2], rise[3, 0], rise[1, 2], rise[3, 1]) == (21.3, 27.5, 25.8, 34.8)
    for t in tables.values():
        assert len(set(t.values.flat)) == 12
        s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
        plane = np.column_stack([np.ones(12), s.flat, c.flat, (s * c).flat])
        residual = t.values.flat - plane @ np.linalg.lstsq(plane, t.values.flat, rcond=None)[0]
        assert np.abs(residual).max() > 0.5      # no bilinear surface through the whole table


def written_by_igra(lib: iv.Library, folder: Path) -> Path:
    """The case's cell through Igra's Liberty model and writer, with the case's own conventions."""
    tables = [model.Table(name, t.template, t.index, t.values) for name, t in timing(lib).tables.items()]
    cell = model.Cell(CELL, "VDD", "VSS", "VDD", "VSS", pins=[
        model.Pin("A", "input", [("capacitance", "0.5")]),
        model.Pin("Y", "output", [("function", '"!A"')],
                  [model.Timing("A", "combinational", "negative_unate", tables=tables)])])
    path = folder / "tables.lib"
    path.write_text(library_text("interpolation_tables", read_conventions(CASE), [cell], []))
    return path


@pytest.fixture(scope="module", params=("as-written", "by-igra"))
def sta(request, case, tmp_path_factory) -> dict[str, dict]:
    """OpenSTA's (delay, transition) per direction at each point, asked as the off-grid check asks it,
    of the case as written and as Igra's writer writes its tables."""
    lib = case if request.param == "as-written" else iv.Library.read(written_by_igra(case, tmp_path_factory.mktemp("w")))
    return dict(zip(POINTS, iv_interpolation.sta_delays(lib, timing(lib), list(POINTS.values()))))


@pytest.mark.parametrize("point", POINTS)
def test_opensta_looks_a_delay_table_up_between_its_grid_points(case, sta, point):
    slew, load = POINTS[point]
    for d in ("rise", "fall"):
        for k, name in enumerate((f"cell_{d}", f"{d}_transition")):
            t = timing(case).tables[name]
            got = sta[point][d][k]
            assert got == pytest.approx(lookup(t.index, t.values, slew, load), rel=1e-4, abs=1e-4), (name, d)
            # the point on the wrong axes, or the table's rows read as its columns, is far from it
            assert abs(lookup(t.index, t.values, load, slew) - got) > 1.0, name
            columns = np.reshape(t.values.flatten(), t.values.shape, order="F")
            assert abs(lookup(t.index, columns, slew, load) - got) > 1.0, name


def test_the_off_grid_points_lie_inside_each_axis_and_reach_its_last_interval(case):
    picks = offgrid.draw([(case, timing(case))], 20)
    for axis, values in ((SLEWS, [s for _, _, s, _ in picks]), (LOADS, [c for *_, c in picks])):
        assert all(axis[0] < v < axis[-1] and v not in axis for v in values), (axis, values)
        assert set(np.searchsorted(axis, values)) == set(range(1, len(axis))), (axis, values)


@pytest.mark.parametrize("load, slowest", [(0.6, 42.6), (1.1, 45.3), (4.5, 58.1), (8.1, 58.1), (9.5, 58.1)],
                         ids=["on-first", "first-interval", "last-interval", "on-last", "beyond"])
def test_a_settling_time_takes_the_slowest_transition_at_the_first_load_at_or_above(case, load, slowest):
    assert iv_tasks.settling(case, CELL, load) / PS == pytest.approx(iv_tasks.SETTLE_TRANSITIONS * slowest, rel=1e-12)


# --- the driver waveform: linear between its rows, extrapolated from the two nearest beyond them -----
READERS = {
    "characteriser": lambda path: read_conventions(path).driver_waveform(True).times_for,
    "independent": lambda path: experiment.header(path).drivers["rise"].at,
}


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("slew", [8.0, 30.0, 80.0, 1.5],
                         ids=["first-interval", "last-interval", "past-the-last", "before-the-first"])
def test_the_driver_waveform_between_and_beyond_its_rows(reader, slew):
    got = READERS[reader](CASE)(slew)
    assert got == pytest.approx(row(slew), rel=1e-12)
    # the rows are not proportional to their transitions: neither the nearest row (a clamp) nor that row
    # scaled to the slew gives these times, nor the line through the other interval's two rows
    s = sorted(ROWS)
    near = min(s, key=lambda x: abs(x - slew))
    k, _ = interval(s, slew)
    a, b = s[1 - k], s[2 - k]
    other = np.array(ROWS[a]) + (slew - a) / (b - a) * (np.array(ROWS[b]) - np.array(ROWS[a]))
    for wrong in (np.array(ROWS[near]), np.array(ROWS[near]) * slew / near, other):
        assert np.abs(wrong - got).max() > 0.5


@pytest.mark.parametrize("reader", READERS)
def test_on_the_kits_waveform_extrapolation_is_the_scaling_its_rows_follow(kit, reader):
    path = kit.shipped_liberty("SEQ")
    times = np.array(read_conventions(path).driver_waveform(True).times)
    at = READERS[reader](path)
    assert at(640.0) == pytest.approx(times[-1] * 2, rel=1e-9)
    assert at(2.5) == pytest.approx(times[0] / 2, rel=1e-9)


EDGES = {
    "characteriser": lambda rising, slew, t0: InputShape(read_conventions(CASE)).edge(Edge("A", t0, rising, slew)),
    "independent": lambda rising, slew, t0: experiment.header(CASE).edge(rising, slew, t0),
}


@pytest.mark.parametrize("builder", EDGES)
@pytest.mark.parametrize("slew", [30.0, 80.0], ids=["between-rows", "past-the-rows"])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_an_edge_crosses_its_input_threshold_at_its_time(builder, slew, rising):
    """A rise at 80 % crosses in the last interval of the waveform, a fall at 60 % (40 % done) in the second."""
    times = row(slew)
    t0 = 500 * PS
    crossing = when(times, THRESHOLD[rising] if rising else 1 - THRESHOLD[rising])
    points = EDGES[builder](rising, slew, t0)
    assert [t for t, _ in points] == pytest.approx(t0 + (times - crossing) * PS, rel=0, abs=1e-18)
    volts = np.array(FRACTIONS) * VDD
    assert [v for _, v in points] == pytest.approx(volts if rising else VDD - volts)


# --- crossings of a level --------------------------------------------------------------------------
@pytest.mark.parametrize("rising, done", [(True, 0.9), (False, 0.9), (True, 0.1), (False, 0.55)],
                         ids=["rise-last-interval", "fall-last-interval", "rise-first-interval", "fall-middle"])
def test_an_edge_reaches_a_level_inside_the_interval_that_holds_it(rising, done):
    times = row(30.0)
    points = InputShape(read_conventions(CASE)).edge(Edge("A", 0.0, rising, 30.0))
    level = (done if rising else 1 - done) * VDD
    crossing = when(times, THRESHOLD[rising] if rising else 1 - THRESHOLD[rising])
    assert CheckRun._reach(points, level) / PS == pytest.approx(when(times, done) - crossing, rel=1e-12)


def test_a_waveform_crosses_a_level_inside_the_interval_that_holds_it():
    """Unequal time steps and a different slope in every interval; one level crossed four times."""
    t = np.array([0.0, 3.0, 4.5, 11.0, 12.0, 20.0, 21.5, 26.0, 27.0]) * PS
    v = np.array([0.0, 0.05, 0.3, 0.65, 0.7, 0.1, 0.0, 0.2, 0.68])
    assert crossings(t, v, 0.35, True) / PS == pytest.approx([4.5 + 6.5 / 7, 26.0 + 0.15 / 0.48], rel=1e-12)
    assert crossings(t, v, 0.35, False) / PS == pytest.approx([12.0 + 8.0 * 0.35 / 0.6], rel=1e-12)
    assert crossings(t, v, 0.05, False) / PS == pytest.approx([20.0 + 0.75], rel=1e-12)


def test_a_measured_delay_and_transition_cross_in_the_measured_edge(kit):
    """Igra's .meas lines on a cell whose output is VDD − input exactly: the delay and the transition
    of the third input edge (one past the driver waveform's rows), none of the two before it."""
    conv = read_conventions(CASE)
    subckt = f".subckt {CELL} A Y VDD VSS\nEY Y VSS VDD A 1\n.ends\n"
    bench = Bench(CELL, ("A", "Y", "VDD", "VSS"), "VDD", "VSS", subckt, kit.model_card, "TT", 25.0,
                  InputShape(conv), ("Y",))
    after = 350 * PS
    edges = (Edge("A", 50 * PS, True, 8.0), Edge("A", 150 * PS, False, 30.0), Edge("A", 500 * PS, True, 80.0))
    measures = (Delay("d", "A", True, 0.3, "Y", False, 0.15, after), Transition("t", "Y", False, 0.1, 0.9, after))
    run = Transient("interpolation", (("A", 0),), edges, (), measures, 700 * PS, tstep=1 * PS)
    got = NgSpice.get([kit.osdi]).run(render(bench, run), ["d", "t"]).measures
    times = row(80.0)
    assert got["d"] / PS == pytest.approx(when(times, 0.85) - when(times, 0.3), rel=1e-6)
    assert got["t"] / PS == pytest.approx(when(times, 0.9) - when(times, 0.1), rel=1e-6)
