# Figures not yet met

The one list of figures an issue set that Igra does not meet yet: one row per figure, with the value
measured, its bound, the command that printed it and the issue that set it. CI prints this file; no
release is tagged while it holds a row. `tests/unit/test_unmet.py` checks the constraint rows against the
committed reports, so a row can neither be missing nor stay after its figure is met.

| figure | measured | bound | printed by | issue |
|---|---|---|---|---|
| parallel efficiency at 8 workers | 0.68–0.69 | ≥ 0.85 | `python bench/parallel.py` | 9 (blocked: the 8 vCPUs of this host deliver about 5.5 cores; a pure CPU loop reaches 0.58–0.88) |
| constraint median error, non_seq_setup_rising, R TT | 30.8 % | ≤ 25 % | `make samples` → reports/asap7_R_TT.md | 5 |
| constraint median error, non_seq_hold_rising, R FF | 27.4 % | ≤ 25 % | `make samples` → reports/asap7_R_FF.md | 5, 15 |
| constraint median error, non_seq_setup_rising, R FF | 34.4 % | ≤ 25 % | `make samples` → reports/asap7_R_FF.md | 5, 15 |
