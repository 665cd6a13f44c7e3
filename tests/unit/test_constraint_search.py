"""The constraint search on a fake check whose runs pass from a known τ on: the answer is the smallest
passing τ to RESOLUTION, whichever way the boundary shows (a push-out delay, a glitch, pass/fail alone),
wherever the search starts; stepping outward with no boundary within ±SPAN, it raises."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import pytest

from igra.bounds import bound
from igra.measure import constraint
from igra.measure.constraint import BOUND, FINAL, FIRST_STEP, NEAR_STEP, RESOLUTION, SPAN, Trial, search

PS = 1e-12
RELAXED = 20 * PS    # the fake's delay with τ relaxed
WIDTH = 5 * PS       # τ over which its push-out (or glitch) falls by e


class Unbracketed(Exception):
    def __init__(self, message: str, tau: float):
        super().__init__(message)
        self.tau = tau


@dataclass
class Fake:
    """A run that passes for τ ≥ threshold. "pushout": its delay is relaxed · (1 + BOUND · x), with
    x = e^(−(τ − threshold)/WIDTH), past the bound below the threshold (the secant path); "glitch": its
    output strays FINAL · x of VDD; "step": pass or fail only (outward steps, then bisection)."""

    threshold: float
    model: str
    bound: float = BOUND
    trials: list[Trial] = field(default_factory=list)

    def trial(self, sim, tau: float, relaxed: float | None) -> Trial:
        x = math.exp(-(tau - self.threshold) / WIDTH)
        t = Trial(tau, tau >= self.threshold, relaxed * (1 + self.bound * x) if self.model == "pushout" else None,
                  FINAL * x if self.model == "glitch" else None)
        self.trials.append(t)
        return t

    def fail_loudly(self, sim, message: str, tau: float):
        raise Unbracketed(message, tau)


MODELS = pytest.mark.parametrize("model", ("pushout", "glitch", "step"))


@MODELS
@pytest.mark.parametrize("threshold", (-123.45 * PS, -0.04 * PS, 0.0, 7.77 * PS, 250.01 * PS))
@pytest.mark.parametrize("offset", (-30 * PS, -0.3 * PS, 0.0, 0.3 * PS, 30 * PS), ids=lambda o: f"guess{o / PS:+g}ps")
@pytest.mark.parametrize("step", (NEAR_STEP, FIRST_STEP), ids=("near", "first"))
@pytest.mark.parametrize("borrowed", (None, -1 / WIDTH, -0.5 / WIDTH), ids=("no-slope", "slope", "half-slope"))
def test_the_smallest_passing_tau_to_the_resolution(model, threshold, offset, step, borrowed):
    run = Fake(threshold, model)
    tau = search(None, run, RELAXED if model == "pushout" else None, threshold + offset, step, borrowed)
    assert threshold <= tau < threshold + RESOLUTION
    assert tau in [t.tau for t in run.trials if t.passed]


@MODELS
@pytest.mark.parametrize("threshold, tau, message", (
    (SPAN + 0.05 * PS, SPAN, "no passing run up to"), (-SPAN - 0.05 * PS, -SPAN, "every run passes down to")),
    ids=("just-past-span", "just-past-minus-span"))
@pytest.mark.parametrize("guess", (-50 * PS, 0.0, 50 * PS))
@pytest.mark.parametrize("step", (NEAR_STEP, FIRST_STEP), ids=("near", "first"))
def test_no_boundary_within_the_span_raises(model, threshold, tau, message, guess, step):
    with pytest.raises(Unbracketed, match=message) as raised:
        search(None, Fake(threshold, model), RELAXED if model == "pushout" else None, guess, step)
    assert raised.value.tau == tau


@MODELS
@pytest.mark.parametrize("threshold", (SPAN - 0.05 * PS, -SPAN + 0.05 * PS), ids=("just-inside-span", "just-inside-minus-span"))
@pytest.mark.parametrize("guess", (-50 * PS, 0.0, 50 * PS))
@pytest.mark.parametrize("step", (NEAR_STEP, FIRST_STEP), ids=("near", "first"))
def test_a_boundary_just_inside_the_span_is_found(model, threshold, guess, step):
    tau = search(None, Fake(threshold, model), RELAXED if model == "pushout" else None, guess, step)
    assert threshold <= tau < threshold + RESOLUTION


def test_only_a_pulse_has_a_narrowest_width():
    """A setup or hold may be negative (the check runs at any τ); a pulse narrower than full swing is not
    run (see CheckRun.full_swing)."""
    from igra.measure.constraint import CheckRun, Scenario
    for kind in ("setup", "hold"):
        run = CheckRun(None, Scenario(None, (), None, "Q", 0, 1, kind), 20.0, 20.0, None, 1.0, "", ())
        assert run.full_swing == -math.inf


@pytest.mark.parametrize("spare, closes", [(0, True), (-1, False)], ids=["just-inside", "just-past"])
def test_a_search_closes_in_max_trials_runs_and_not_one_fewer(monkeypatch, spare, closes):
    """The count is the specification's search.max_trials; here it is set to what one search needs."""
    assert constraint.MAX_TRIALS == bound("search.max_trials").value
    needed = Fake(7.77 * PS, "step")
    answer = search(None, needed, None, -30 * PS, FIRST_STEP)
    monkeypatch.setattr(constraint, "MAX_TRIALS", len(needed.trials) + spare)
    run = Fake(7.77 * PS, "step")
    if closes:
        assert search(None, run, None, -30 * PS, FIRST_STEP) == answer
    else:
        with pytest.raises(Unbracketed, match="did not close in"):
            search(None, run, None, -30 * PS, FIRST_STEP)
    assert len(run.trials) == len(needed.trials) + spare
