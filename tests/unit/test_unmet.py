"""reports/unmet.md against the committed reports: every constraint timing_type whose median error is
over its bound (issue 5: 25 %) at a committed corner has its row, and so have the sign-off stages beyond
10 % of the kit's that the transistor-level judge does not decide (issues 15, 17) and every judged path
past the judge's bound (issue 17); no row outlives its figure."""
from __future__ import annotations

import re
from pathlib import Path

from igra.report import CHECK_MEDIAN_BOUND, unmet

REPORTS = Path(__file__).parents[2] / "reports"
CONSTRAINT_BOUND = 100 * CHECK_MEDIAN_BOUND   # % (issue 5: per timing_type, relative to max(|shipped|, 5 ps))


def constraint_medians(report: Path) -> dict[str, float]:
    """timing_type → median error (%) of a characterisation report's constraint table (extracted)."""
    text = report.read_text().split("## Against the shipped tables, plain")[0]
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^\| (\w+) \| \d+ \| ([\d.]+) % \| [\d.]+ \| \d+ \|$", text, re.M)}


def over_bound() -> dict[str, str]:
    """Figure name → measured value of every constraint kind over its bound in the committed reports."""
    out = {}
    for corner in ("TT", "FF", "SS"):
        for tt, median in constraint_medians(REPORTS / f"asap7_R_{corner}.md").items():
            if median > CONSTRAINT_BOUND:
                out[f"constraint median error, {tt}, R {corner}"] = f"{median:.1f} %"
    return out


def test_every_constraint_kind_over_its_bound_is_listed_and_no_other():
    rows = unmet(REPORTS / "unmet.md")
    assert {f: m for f, (m, _) in rows.items() if f.startswith("constraint median error")} == over_bound()
    assert all(b == f"≤ {CONSTRAINT_BOUND:g} %" for f, (_, b) in rows.items() if f.startswith("constraint median"))


def test_the_report_parser_reads_every_timing_type():
    medians = constraint_medians(REPORTS / "asap7_R_TT.md")
    assert {"setup_rising", "hold_rising", "min_pulse_width", "recovery_rising", "removal_rising"} <= set(medians)


def test_the_blocked_parallel_efficiency_is_listed():
    assert unmet(REPORTS / "unmet.md")["parallel efficiency at 8 workers"][1] == "≥ 0.85"


def test_the_sign_off_stages_beyond_the_kits_are_listed_unless_the_judge_decides_them():
    counted = re.search(r"^(\d+) of (\d+) stages; the transistor-level judge decides (\d+) of them",
                        (REPORTS / "signoff.md").read_text(), re.M)
    rows = unmet(REPORTS / "unmet.md")
    figure = "sign-off stages beyond 10 % of the kit's that the transistor-level judge does not decide"
    left = int(counted.group(1)) - int(counted.group(3))
    if left == 0:
        assert figure not in rows
    else:
        assert rows[figure][0].startswith(f"{left} of {counted.group(2)} stages")


def test_a_judged_path_past_the_judges_bound_is_listed():
    text = (REPORTS / "signoff.md").read_text().split("## The transistor-level judge")[1]
    worst = {f"{m.group(1)} {m.group(2)} {m.group(3)}": float(m.group(4))
             for m in re.finditer(r"^\| (\w+) \| (\w+) \| (setup|hold) \| .*? \| ([\d.]+) % \|", text, re.M)}
    assert worst, "no judged path in reports/signoff.md"
    rows = unmet(REPORTS / "unmet.md")
    figure = "transistor-level judge: every pin's arrival within 10 % of OpenSTA's"
    past = {k: v for k, v in worst.items() if v > 10.0}
    if not past:
        assert figure not in rows
    else:
        assert rows[figure][0] == ", ".join(f"{k} {v:.1f} %" for k, v in sorted(past.items()))
