"""The SDF round trip verdict: only the non-sequential checks OpenSTA's write_sdf leaves out may stay
unannotated (the OpenSTA output lines are as `report_annotated_delay -report_unannotated` prints them)."""
from pathlib import Path

from igra.verify.acceptance import StaRun, Timing

T = Timing(100.0, 20.0, [])
NON_SEQ = "non-sequential hold r1/RESETN -> r1/SETN"


def run(annotated, unannotated) -> StaRun:
    return StaRun(T, T, Path("x.sdf"), annotated, unannotated, [], "")


def test_every_arc_annotated():
    assert run((86, 86), []).sdf_complete


def test_non_sequential_checks_may_be_missing():
    r = run((86, 88), [NON_SEQ, NON_SEQ])
    assert r.sdf_complete and r.unwritable == [NON_SEQ, NON_SEQ]


def test_a_missing_delay_arc_fails():
    assert not run((85, 88), [NON_SEQ, NON_SEQ, "internal net g1/Y -> r1/D"]).sdf_complete
    assert not run((86, 88), [NON_SEQ]).sdf_complete    # a count the listing does not explain
    assert not run((0, 0), []).sdf_complete
