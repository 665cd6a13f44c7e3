"""A simulator that runs nothing, for tests of what the characteriser reads from a run: each deck it is
asked for returns the next of the answers given (as if from the cache), its levels checked as any run's are."""
from __future__ import annotations

from dataclasses import dataclass, field

from igra.simulate import Setup, Simulator


@dataclass
class Replay(Simulator):
    answers: list = field(default_factory=list)

    def cached(self, deck: str, measures: list[str], final: bool = False) -> dict:
        return self.answers.pop(0)


def replay(tmp_path, *answers: dict) -> Replay:
    setup = Setup(tmp_path / "models.pm", tmp_path / "models.osdi", tmp_path / "cache.sqlite", tmp_path / "failed")
    return Replay(setup, answers=list(answers))
