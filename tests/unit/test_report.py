"""Corner and flavour ratios between runs, on hand-made tables."""
from types import SimpleNamespace as NS

import numpy as np
import pytest

from igra import report


def _run(scale: float, cell: str = "DFFHQNx1") -> list:
    base = np.array([[10.0, 20.0], [30.0, 40.0]])
    tables = {"CLK->QN": [NS(name="cell_rise", values=base * scale), NS(name="cell_fall", values=base * scale),
                          NS(name="rise_transition", values=base)]}
    return [NS(name=cell, tables=tables)]


def test_corners_against_tt_and_flavours_against_r():
    runs = {("R", "TT"): _run(1.0), ("R", "SS"): _run(1.5), ("L", "TT"): _run(0.8), ("L", "SS"): _run(1.2)}
    ratios = report.corner_ratios(runs)
    assert ("R", "TT") not in ratios
    assert ratios[("R", "SS")][("R", "TT")]["median"] == pytest.approx(1.5)
    assert ratios[("L", "TT")][("R", "TT")]["median"] == pytest.approx(0.8)
    assert ratios[("L", "SS")][("L", "TT")]["median"] == pytest.approx(1.5)
    assert ratios[("L", "SS")][("R", "SS")]["median"] == pytest.approx(0.8)
    assert all(v["tables"] == 2 for found in ratios.values() for v in found.values())   # transitions left out


def test_tables_of_other_cells_are_not_compared():
    assert report.corner_ratios({("R", "TT"): _run(1.0), ("R", "FF"): _run(0.7, cell="DHLx2")}) == {}
