"""Tests of meas/kick.py's step readings (the model bench's carries on the injected ring read them;
its dac_kick and model_step_kick: tests/test_model_carries.py): known-answer phase sequences, both
signs, overshoot and wrong-way cases, unequal kicks in both orders, missing and garbled input."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import loopfit  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("kick_meas", ROOT / "meas" / "kick.py")
kick = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kick)

CASES = ROOT / "tests" / "cases"


def read_case(name):
    """A case file: a 'steps I J ..' line and phase words (kept as text: step_kicks converts)."""
    steps, words = None, []
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if not line:
            continue
        if line[0] == "steps":
            steps = [int(w) for w in line[1:]]
        else:
            words += line
    return words, steps


def settled_then(values, hold):
    return [values] * hold


# ---- known answers ---------------------------------------------------------------------------

def test_case_file_overshoot_and_wrong_way():
    words, steps = read_case("kick_phases_good.txt")
    kicks = kick.step_kicks(words, steps, window=3, settle_ui=0.01)
    assert len(kicks) == 2
    assert kicks[0]["shift_ui"] == pytest.approx(-0.180, abs=1e-3)
    assert kicks[0]["overshoot_ui"] == pytest.approx(0.030, abs=1e-3)
    assert kicks[0]["kick_ui"] == pytest.approx(0.030, abs=1e-3)
    assert kicks[1]["shift_ui"] == pytest.approx(+0.180, abs=1e-3)
    assert kicks[1]["wrong_way_ui"] == pytest.approx(0.035, abs=1e-3)
    assert kicks[1]["kick_ui"] == pytest.approx(0.035, abs=1e-3)
    assert kick.code_kick_ui(kicks) == pytest.approx(0.035, abs=1e-3)


@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_overshoot_both_signs(sign):
    # settled 0.0, a step of 0.1 * sign that first goes to 0.13 * sign
    p = [0.0] * 4 + [0.13 * sign, 0.11 * sign, 0.102 * sign] + [0.1 * sign] * 4
    (k,) = kick.step_kicks(p, [4])
    assert k["shift_ui"] == pytest.approx(0.1 * sign)
    assert k["overshoot_ui"] == pytest.approx(0.03)
    assert k["wrong_way_ui"] <= 0          # never on the far side of the old phase
    assert k["kick_ui"] == pytest.approx(0.03)


@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_wrong_way_both_signs(sign):
    p = [0.0] * 4 + [-0.035 * sign, 0.06 * sign, 0.09 * sign] + [0.1 * sign] * 4
    (k,) = kick.step_kicks(p, [4])
    assert k["wrong_way_ui"] == pytest.approx(0.035)
    assert k["kick_ui"] == pytest.approx(0.035)
    assert k["overshoot_ui"] <= 1e-12      # never beyond the new phase


def test_clean_approach_gives_no_kick():
    # an exponential approach from one side: no overshoot, no wrong way
    e = 0.18 * 0.55 ** np.arange(12)
    p = [-0.1] * 4 + list(-0.1 - 0.18 + e)
    (k,) = kick.step_kicks(p, [4], settle_ui=0.01)
    assert k["kick_ui"] == pytest.approx(0.0, abs=2e-3)
    assert k["shift_ui"] == pytest.approx(-0.18, abs=2e-3)


def test_unequal_kicks_in_both_orders():
    small = [0.0] * 4 + [0.12, 0.1, 0.1, 0.1, 0.1]          # overshoot 0.02 on a step up
    big = [0.15, 0.0, 0.0, 0.0, 0.0]                         # step back, 0.05 wrong way
    one = kick.step_kicks(small + big, [4, 9])
    assert [round(k["kick_ui"], 6) for k in one] == [0.02, 0.05]
    assert kick.code_kick_ui(one) == pytest.approx(0.05)
    big_first = [0.0] * 4 + [-0.05, 0.1, 0.1, 0.1, 0.1]     # 0.05 wrong way on a step up
    small_second = [-0.02, 0.0, 0.0, 0.0, 0.0]              # 0.02 overshoot on the step back
    two = kick.step_kicks(big_first + small_second, [4, 9])
    assert [round(k["kick_ui"], 6) for k in two] == [0.05, 0.02]
    assert kick.code_kick_ui(two) == pytest.approx(0.05)


def test_phases_across_the_wrap():
    # settled at -0.45, a step of -0.1 that crosses -0.5 (wraps to +0.45) and overshoots by 0.02
    raw = [-0.45] * 4 + [-0.57, -0.55, -0.55, -0.55, -0.55]
    wrapped = list((np.array(raw) + 0.5) % 1.0 - 0.5)
    (k,) = kick.step_kicks(wrapped, [4])
    assert k["shift_ui"] == pytest.approx(-0.1)
    assert k["kick_ui"] == pytest.approx(0.02)


def test_no_direction_counts_any_move():
    p = [0.0] * 4 + [0.03, -0.01, 0.0, 0.0, 0.0]
    (k,) = kick.step_kicks(p, [4])
    assert k["kick_ui"] == pytest.approx(0.03)


def test_from_edges_through_cycle_phases():
    # ring edges placed so that the phase is -0.2, then steps to -0.3 with an overshoot to -0.33
    t_ref, n = 5e-9, 16
    t_ring = t_ref / n
    wanted = [-0.2] * 5 + [-0.33, -0.31, -0.3, -0.3, -0.3, -0.3]
    refs = 1e-9 + t_ref * np.arange(len(wanted))
    ring = np.concatenate([r + p * t_ring - t_ring * np.arange(n - 1, -1, -1) for r, p in zip(refs, wanted)])
    phases = loopfit.cycle_phases(refs, ring, t_ring)
    steps = kick.index_after(refs, [refs[4] + 1.25e-9])
    assert steps == [5]
    (k,) = kick.step_kicks(phases, steps)
    assert k["kick_ui"] == pytest.approx(0.03, abs=1e-9)
    assert k["shift_ui"] == pytest.approx(-0.1, abs=1e-9)


# ---- missing and garbled input ---------------------------------------------------------------

def test_garbled_case_file_raises():
    words, steps = read_case("kick_phases_garbled.txt")
    with pytest.raises(MeasureError):
        kick.step_kicks(words, steps)


@pytest.mark.parametrize("phases, steps", [
    ([], [1]),                                     # no phases
    ([0.0] * 10, []),                              # no step
    ([0.0, 0.0, float("nan")] + [0.0] * 7, [4]),   # nan
    ([0.0] * 10, [2]),                             # too few periods before
    ([0.0] * 10, [8]),                             # held too short
    ([0.0] * 10, [6, 4]),                          # steps not in order
    ([0.0] * 10, [4.5]),                           # not a period index
    ([0.0] * 10, ["x"]),                           # garbled step
    ([[0.0, 0.0]] * 5, [2]),                       # not flat
])
def test_bad_input_raises(phases, steps):
    with pytest.raises(MeasureError):
        kick.step_kicks(phases, steps)


def test_not_settled_raises():
    # still moving 0.05 UI a period before the step
    p = [0.0, 0.05, 0.1, 0.15, 0.2, 0.2, 0.2, 0.2, 0.2]
    with pytest.raises(MeasureError):
        kick.step_kicks(p, [4])
    # settled before, still moving at the end
    q = [0.0] * 4 + [0.1, 0.2, 0.3, 0.4, 0.5]
    with pytest.raises(MeasureError):
        kick.step_kicks(q, [4])


def test_index_after_and_empty_kicks_raise():
    refs = [0.0, 1.0, 2.0]
    assert kick.index_after(refs, [0.5, 1.0]) == [1, 2]
    with pytest.raises(MeasureError):
        kick.index_after(refs, [2.5])
    with pytest.raises(MeasureError):
        kick.index_after([0.0, 2.0, 1.0], [0.5])
    with pytest.raises(MeasureError):
        kick.index_after(refs, [])
    with pytest.raises(MeasureError):
        kick.code_kick_ui([])
    with pytest.raises(MeasureError):
        kick.code_kick_ui([{"kick_ui": float("nan")}])


# ---- the step's description: carry size and signed kick ----------------------------------------

@pytest.mark.parametrize("a, b, bits", [(63, 64, 7), (64, 63, 7), (79, 80, 5), (80, 79, 5), (56, 55, 4),
                                        (92, 91, 3), (88, 87, 4), (0, 1, 1), (126, 127, 1)])
def test_carry_bits_known(a, b, bits):
    assert kick.carry_bits(a, b) == bits


@pytest.mark.parametrize("a, b", [(64, 64), (-1, 3), (3, 128), (1.5, 2), ("63", 64), (None, 1), (True, 0)])
def test_carry_bits_refuses(a, b):
    with pytest.raises(MeasureError):
        kick.carry_bits(a, b)


def step(shift, over, wrong):
    return {"shift_ui": shift, "overshoot_ui": over, "wrong_way_ui": wrong, "kick_ui": max(over, wrong, 0.0)}


@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_signed_kick_overshoot_takes_the_shift_sign(sign):
    assert kick.signed_kick_ui(step(0.07 * sign, 0.03, 0.01)) == pytest.approx(0.03 * sign)


@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_signed_kick_wrong_way_takes_the_other_sign(sign):
    # unequal moves in both orders: the larger decides
    assert kick.signed_kick_ui(step(0.07 * sign, 0.01, 0.03)) == pytest.approx(-0.03 * sign)
    assert kick.signed_kick_ui(step(0.07 * sign, 0.03, 0.01)) == pytest.approx(+0.03 * sign)


def test_signed_kick_none_is_zero():
    assert kick.signed_kick_ui(step(0.07, -0.01, -0.02)) == 0.0


def test_signed_kick_from_measured_phases():
    # settled 0.0, a step of -0.1 that first moves +0.035 the wrong way
    p = [0.0] * 4 + [0.035, -0.06, -0.09] + [-0.1] * 4
    (k,) = kick.step_kicks(p, [4])
    assert kick.signed_kick_ui(k) == pytest.approx(+0.035)


@pytest.mark.parametrize("item", [{}, {"shift_ui": 0.1}, None, step(float("nan"), 0.0, 0.0),
                                  {"shift_ui": "x", "overshoot_ui": 0, "wrong_way_ui": 0, "kick_ui": 0}])
def test_signed_kick_refuses_garbled(item):
    with pytest.raises(MeasureError):
        kick.signed_kick_ui(item)
