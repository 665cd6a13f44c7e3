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
