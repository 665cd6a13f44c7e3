"""Corner and flavour ratios between libraries, on hand-made tables."""
import numpy as np
import pytest

from igra import corners
from igra.report import CHECK_FLOOR

ARC = ("QN", "CLK", "rising_edge", "inverting", "")
HOLD = ("D", "CLK", "hold_rising", "", "")


def _tables(scale: float, flavour: str = "R", cell: str = "DFFHQNx1") -> dict:
    base = np.array([[10.0, 20.0], [30.0, 40.0]])
    name = f"{cell}_ASAP7_75t_{flavour}"
    return {(name, ARC, "cell_rise"): base * scale, (name, ARC, "cell_fall"): base * scale,
            (name, ARC, "rise_transition"): base,
            (name, HOLD, "rise_constraint"): np.array([[-2.0, 10.0], [-20.0, 6.0]]) * scale}


def test_a_corner_against_tt_and_a_flavour_against_r():
    ss = corners.ratios(_tables(1.5), _tables(1.0), "R")
    assert ss["delay"] == pytest.approx([1.5, 1.5])                  # transitions left out
    assert ss["hold_rising"] == pytest.approx([1.5])
    lvt = corners.ratios(_tables(0.8, "L"), _tables(1.0, "R"), "R")
    assert lvt["delay"] == pytest.approx([0.8, 0.8])


def test_tables_of_other_cells_are_not_compared():
    assert corners.ratios(_tables(0.7, cell="DHLx2"), _tables(1.0), "R") == {}


def test_a_constraint_ratio_leaves_out_points_near_zero_and_of_the_other_sign():
    base = np.array([-2.0, 10.0, -20.0, 6.0, 4.99])
    ours = np.array([-3.0, 15.0, 5.0, 9.0, 100.0])
    # kept: 10 → 15 and 6 → 9 (|base| ≥ 5 ps, same sign); -2 and 4.99 are under the floor, -20 → 5 flips
    assert corners.ratio(ours, base, CHECK_FLOOR) == pytest.approx(1.5)
    assert corners.ratio(np.array([1.0]), np.array([2.0]), CHECK_FLOOR) is None
    assert corners.run_of("work/corners/asap7_SL_FF") == ("SL", "FF")
