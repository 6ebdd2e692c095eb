"""The model bench's check of the phase-transfer curve run (benches/model.py lag_points): whether
the decays left enough lag-side errors near the lock point, counted as kappa_run reads them."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from benchlib import meas  # noqa: E402


def phases_of(lock, decays):
    """Phases (bench sign: an early ring reads lower) of a ring locked at `lock` with the given
    decays one after the other (each x in realign's sign, x = -(phase - lock)), 4 locked phases
    before the first; returns (phases, spans)."""
    p, spans = [lock] * 4, []
    for x in decays:
        start = len(p)
        p += [lock - v for v in x] + [lock, lock]
        spans.append((start, len(p)))
    return np.array(meas.wrap(np.array(p))), spans


def test_lag_points_counts_the_lag_side_near_the_lock():
    lead = [0.42, 0.12, 0.04, 0.015]
    lag = [-0.42, -0.07, -0.025, -0.008]        # three lag-side errors within 0.1 UI
    phases, spans = phases_of(-0.15, [lead, lag])
    assert model.lag_points(phases, spans) == 3


def test_lag_points_none_when_every_decay_ends_on_the_lead_side():
    lead = [0.42, 0.12, 0.04, 0.015]
    overpulled = [-0.427, 0.074, 0.025, 0.008]  # pulled past the lock point at the first edge
    small = [0.1, 0.033, 0.011]
    phases, spans = phases_of(-0.15, [lead, overpulled, small])
    assert model.lag_points(phases, spans) == 0


def test_lag_points_across_the_wrap_and_far_errors_not_counted():
    lag = [-0.42, -0.3, -0.2, -0.12, -0.09]      # one within 0.1 UI; the lock near -0.48 wraps
    phases, spans = phases_of(-0.48, [lag])
    assert model.lag_points(phases, spans) == 1


def test_lag_points_fails_on_a_span_with_too_few_edges():
    phases, _ = phases_of(0.0, [[0.2, 0.05]])
    with pytest.raises(meas.MeasureError):
        model.lag_points(phases, [(1, 3)])
