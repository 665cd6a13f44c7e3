"""The pin waveform of a pulse narrower than its edges: the exact envelope of the two edges, with the
corner where they cross, unless that corner lies within CORNER_GAP of a breakpoint."""
from __future__ import annotations

import numpy as np
import pytest

from igra.waveform import CORNER_GAP, _join

PS = 1e-12


def test_a_crossing_between_breakpoints_is_a_corner_of_the_envelope():
    rise = [(0.0, 0.0), (10 * PS, 0.0), (30 * PS, 0.7)]
    fall = [(20 * PS, 0.7), (40 * PS, 0.0)]        # crosses the rise at 25 ps, 0.525 V
    out = _join(rise, fall, higher=False)
    assert any(t == pytest.approx(25 * PS, rel=0, abs=1e-17) and v == pytest.approx(0.525) for t, v in out)
    t = np.linspace(20 * PS, 30 * PS, 101)
    envelope = np.minimum(np.interp(t, *zip(*rise)), np.interp(t, *zip(*fall)))
    assert np.interp(t, *zip(*out)) == pytest.approx(envelope)


@pytest.mark.parametrize("gap, kept", ((CORNER_GAP * 0.9, False), (CORNER_GAP * 1.1, True)), ids=("inside", "past"))
def test_a_crossing_next_to_a_breakpoint_is_left_out(gap, kept):
    rise = [(0.0, 0.0), (10 * PS, 0.0), (30 * PS, 0.7)]           # 0.035 V/ps from 10 ps
    crossing = 10 * PS + gap                                       # a fall as steep, ending gap after it
    out = _join(rise, [(2 * gap - 10 * PS, 0.7), (10 * PS + 2 * gap, 0.0)], higher=False)
    assert any(t == pytest.approx(crossing, rel=0, abs=1e-17) for t, _ in out) is kept


@pytest.fixture(scope="module")
def shape(kit):
    from igra.liberty.conventions import read_conventions
    from igra.waveform import InputShape
    return InputShape(read_conventions(kit.shipped_liberty("SEQ")))


@pytest.mark.parametrize("time, slew", [(float("nan"), 20.0), (float("inf"), 20.0), (0.0, float("nan")),
                                        (0.0, float("inf")), (0.0, 0.0), (0.0, -5.0)],
                         ids=("time-nan", "time-inf", "slew-nan", "slew-inf", "slew-zero", "slew-negative"))
def test_an_edge_at_a_garbled_time_or_transition_is_refused(shape, time, slew):
    from igra.waveform import Edge
    assert shape.edge(Edge("A", 0.0, True, 20.0))[0][1] == 0.0
    with pytest.raises(ValueError) as raised:
        shape.edge(Edge("A", time, True, slew))
    assert str(raised.value) == (f"A: rising edge at {time!r} s with transition {slew!r}: not a finite time and a "
                                 "positive transition")


def test_one_garbled_edge_among_good_ones_is_refused_in_a_pins_waveform(shape):
    from igra.waveform import Edge
    edges = [Edge("A", 100 * PS, True, 20.0), Edge("A", 300 * PS, False, float("nan")), Edge("A", 500 * PS, True, 20.0)]
    assert len(shape.pwl(0, edges[:1])) > 2
    with pytest.raises(ValueError, match=r"^A: falling edge at 3e-10 s with transition nan: not a finite time"):
        shape.pwl(0, edges)
