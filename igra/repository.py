"""The repository's folders that the package reads, named here and nowhere else: the specification
(spec/), the designs the checks time (flows/) and the kit's cells missing from its release
(tests/fixtures/kit-extra, a fixture with its origin and licence)."""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "spec"
FLOWS = REPO / "flows"
KIT_EXTRA = REPO / "tests" / "fixtures" / "kit-extra"
