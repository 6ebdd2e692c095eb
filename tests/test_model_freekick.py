"""The free-running ring's code kick (meas/freekick.py) and the model bench's use of it
(benches/model.py kick_plan, free_kick_result, kick_table): known-answer crossing records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from benchlib import meas  # noqa: E402
import freekick  # noqa: E402  (meas/ is on the path through benchlib)

T_STEP = 6e-9
BEFORE, AFTER = (-2.0e-9, -0.05e-9), (2.75e-9, 4.0e-9)


def crossings(segments, t_end=10.5e-9, phase0=0.3):
    """Rising crossings of a ring whose frequency is piecewise constant: segments [(t_from, f)],
    the first from 0; crossing k where the phase (cycles, phase0 at t = 0) reaches k + 1."""
    times = [t for t, _ in segments] + [t_end]
    phase_at = [phase0]
    for (t, f), t_next in zip(segments, times[1:]):
        phase_at.append(phase_at[-1] + f * (t_next - t))
    out = []
    k = 1
    for i, (t, f) in enumerate(segments):
        while k <= phase_at[i + 1]:
            out.append(t + (k - phase_at[i]) / f)
            k += 1
    return np.array(out)


def test_a_clean_step_gives_no_excess():
    c = crossings([(0, 3.2e9), (T_STEP, 3.206e9)])
    r = freekick.step_excess(c, T_STEP, BEFORE, AFTER)
    assert abs(r["excess_ui"]) < 1e-6
    assert r["f_before_hz"] == pytest.approx(3.2e9, rel=1e-9) and r["f_after_hz"] == pytest.approx(3.206e9, rel=1e-9)


def test_a_late_bit_on_an_up_step_loses_phase_the_wrong_way():
    # 63 -> 64 with bit 6 100 ps late: the code sits at 0 (2.8 GHz) for 100 ps
    c = crossings([(0, 3.2e9), (T_STEP, 2.8e9), (T_STEP + 100e-12, 3.206e9)])
    r = freekick.step_excess(c, T_STEP, BEFORE, AFTER)
    want = (2.8e9 - 3.206e9) * 100e-12            # -0.0406 UI
    assert r["excess_ui"] == pytest.approx(want, abs=1e-5)
    k = freekick.signed_kick(r["excess_ui"], r["f_before_hz"], r["f_after_hz"], +1)
    assert k == pytest.approx(want, abs=1e-5) and k < 0


def test_an_early_high_code_on_a_down_step_gains_phase_the_wrong_way():
    # 64 -> 63 with bits 0..5 early: the code sits at 127 (3.6 GHz) for 50 ps, then 3.2 GHz
    c = crossings([(0, 3.206e9), (T_STEP, 3.6e9), (T_STEP + 50e-12, 3.2e9)])
    r = freekick.step_excess(c, T_STEP, BEFORE, AFTER)
    want = (3.6e9 - 3.2e9) * 50e-12              # +0.02 UI: the ring ahead
    assert r["excess_ui"] == pytest.approx(want, abs=1e-5)
    assert freekick.signed_kick(r["excess_ui"], r["f_before_hz"], r["f_after_hz"], -1) == pytest.approx(-want, abs=1e-5)


def test_an_overshoot_keeps_the_step_sign():
    # up-step whose code passes 3.3 GHz for 100 ps before settling at 3.206 GHz: ahead, as the step
    c = crossings([(0, 3.2e9), (T_STEP, 3.3e9), (T_STEP + 100e-12, 3.206e9)])
    r = freekick.step_excess(c, T_STEP, BEFORE, AFTER)
    assert freekick.signed_kick(r["excess_ui"], r["f_before_hz"], r["f_after_hz"], +1) == \
        pytest.approx((3.3e9 - 3.206e9) * 100e-12, abs=1e-5)


def test_signed_kick_takes_the_code_direction_where_the_frequency_does_not_move():
    assert freekick.signed_kick(0.01, 3.2e9, 3.2e9, -1) == pytest.approx(-0.01)
    assert freekick.signed_kick(0.01, 3.2e9, 3.2e9, +1) == pytest.approx(0.01)
    for bad in [(float("nan"), 3.2e9, 3.2e9, 1), (0.01, 0.0, 3.2e9, 1), (0.01, 3.2e9, 3.2e9, 0)]:
        with pytest.raises(meas.MeasureError):
            freekick.signed_kick(*bad)


def test_a_missing_crossing_or_a_moving_phase_fails():
    c = crossings([(0, 3.2e9), (T_STEP, 3.206e9)])
    gap = np.delete(c, np.searchsorted(c, T_STEP + 3.3e-9))
    with pytest.raises(meas.MeasureError, match="off the"):
        freekick.step_excess(gap, T_STEP, BEFORE, AFTER)
    # still moving: the frequency ramps through the after window
    ramp = crossings([(0, 3.2e9)] + [(T_STEP + k * 0.1e-9, 3.2e9 + k * 3e7) for k in range(45)])
    with pytest.raises(meas.MeasureError):
        freekick.step_excess(ramp, T_STEP, BEFORE, AFTER, max_residual_ui=0.005)


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], "abc", [[1e-9, 2e-9]], [1e-9, float("nan")]])
def test_garbled_crossings_fail(bad):
    with pytest.raises(meas.MeasureError):
        freekick.step_excess(bad, T_STEP, BEFORE, AFTER)


def test_too_few_crossings_or_bad_windows_fail():
    c = crossings([(0, 3.2e9), (T_STEP, 3.206e9)], t_end=T_STEP + 0.5e-9)
    with pytest.raises(meas.MeasureError, match="holds"):
        freekick.step_excess(c, T_STEP, BEFORE, AFTER)
    c = crossings([(0, 3.2e9), (T_STEP, 3.206e9)])
    with pytest.raises(meas.MeasureError):
        freekick.step_excess(c, T_STEP, AFTER, BEFORE)


# ---- the bench's side -------------------------------------------------------------------------

def reading(values, f0=3.2e9, f1=3.206e9):
    return [{"excess_ui": v, "f_before_hz": f0, "f_after_hz": f1, "residual_ui": 0.0} for v in values]


def test_free_kick_result_takes_out_the_control_and_checks_the_windows_agree():
    control = reading([0.002, 0.003])
    r = model.free_kick_result(63, 64, reading([-0.028, -0.027]), control)
    assert r["excess_ui"] == pytest.approx(-0.030) and r["signed_kick_ui"] == pytest.approx(-0.030)
    assert r["carry_bits"] == 7 and r["direction"] == 1
    down = model.free_kick_result(64, 63, reading([0.023, 0.023], 3.206e9, 3.2e9), control)
    assert down["signed_kick_ui"] == pytest.approx(-0.020)       # gained phase on a down-step: the wrong way
    with pytest.raises(meas.MeasureError, match="not ended"):
        model.free_kick_result(63, 64, reading([-0.02, -0.03]), control)
    with pytest.raises(meas.MeasureError):
        model.free_kick_result(63, 64, reading([-0.02]), control)


def test_kick_plan_one_carry_a_size_the_top_carry_and_one_bit():
    # tt's ramp range 53..72: one carry of each size nearest the middle, 62.5 (the lower on a tie),
    # 63/64 and the one-bit 64/65 (walked in 63/64's run)
    carries = [(53, 54), (55, 56), (57, 58), (59, 60), (61, 62), (63, 64), (65, 66), (67, 68), (69, 70), (71, 72)]
    assert model.kick_plan(carries, (53, 72)) == [(55, 56), (59, 60), (61, 62), (63, 64), (64, 65)]
    # a range far from 63/64 (slow: 84..95): 63/64 and 64/65 all the same
    assert model.kick_plan([(85, 86), (87, 88), (89, 90), (91, 92), (93, 94)], (84, 95)) == \
        [(63, 64), (64, 65), (87, 88), (89, 90), (91, 92)]
    assert model.bits_changed(*model.ONE_BIT) == 1


def item(a, b, k):
    return {"from": a, "to": b, "signed_kick_ui": k}


def test_kick_table_by_size_and_direction():
    items = [item(60, 64, 0.4),          # not a step of one code: not in the table
             item(64, 63, -0.15), item(63, 64, -0.11), item(56, 55, 0.03), item(55, 56, -0.04),
             item(72, 71, -0.07), item(71, 72, -0.02)]
    table, used = model.kick_table(items)
    assert table == {(7, -1): -0.15, (7, 1): -0.11, (4, -1): -0.07, (4, 1): -0.04}
    assert len(used) == 6
    for order in (items[3:], items[3:][::-1]):
        t, _ = model.kick_table(order)
        assert t[(4, -1)] == pytest.approx(-0.07) and t[(4, 1)] == pytest.approx(-0.04)
    with pytest.raises(meas.MeasureError):
        model.kick_table([item(60, 64, 0.4)])
    with pytest.raises(meas.MeasureError):
        model.kick_table([item(64, 63, float("nan"))])


def test_free_bit_vector_steps_only_the_changed_bits():
    v = model.free_bit_vector(63, 64, 6, 1.2)
    assert [p[1] for p in v] == [0.0, 0.0, 1.2, 1.2]
    assert [p[1] for p in model.free_bit_vector(63, 64, 0, 1.2)] == [1.2, 1.2, 0.0, 0.0]
    assert [p[1] for p in model.free_bit_vector(64, 64, 2, 1.2)] == [0.0] * 4
    assert all(b[0] > a[0] for a, b in zip(v, v[1:]))


# ---- free_kicks end to end on a stand-in session (synthetic ring, known answers) ---------------

import re  # noqa: E402

import benchlib  # noqa: E402
from standin import RecordingSession  # noqa: E402


def ring_hz(code):
    return 3.0e9 * (1 + 0.002 * code)


class RingSession(RecordingSession):
    """The free ring as a sine whose frequency follows the code the bits' PWL sources give: each
    bit's level switches at its PWL's edge middle, plus `late[bit]` (a late bit)."""
    made = []
    late = {}

    def do(self, *commands, pause=False):
        bits = {}
        for c in commands:
            if m := re.fullmatch(r"alter @vfb(\d)\[pwl\] = \[ (.*) \]", c):
                v = [float(x) for x in m.group(2).split()]
                bits[int(m.group(1))] = (v[1] > 0.6, v[5] > 0.6, 0.5 * (v[2] + v[4]))
            elif m := re.fullmatch(r"wrdata (\S+) ringd", c):
                assert len(bits) == 7
                self.write(self.folder / m.group(1), bits)
        return ""

    def write(self, path, bits):
        t = np.arange(0, model.FREE_STOP + 1e-15, 1e-12)
        events = sorted({when + self.late.get(b, 0.0) for b, (x, y, when) in bits.items() if x != y})
        def code_at(time):
            return sum(1 << b for b, (x, y, when) in bits.items()
                       if (y if time >= when + self.late.get(b, 0.0) else x))
        edges = [0.0] + events + [t[-1] + 1e-12]
        phase, out = 0.25, np.empty_like(t)
        for lo, hi in zip(edges, edges[1:]):
            inside = (t >= lo) & (t < hi)
            f = ring_hz(code_at(lo))
            out[inside] = phase + f * (t[inside] - lo)
            phase += f * (hi - lo)
        path.write_text("time ringd\n" + "\n".join(f"{a:.6e} {np.sin(2 * np.pi * p):.9e}" for a, p in zip(t, out)) + "\n")


class Corner6:
    vdd = 1.2

    def deck(self, title, body):
        return f"{title}\n{body}\n.end\n"


def test_free_kicks_clean_and_with_a_late_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(benchlib, "NgspiceSession", RingSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    RingSession.late = {}
    got = model.free_kicks(Corner6(), tmp_path / "clean", 6, [(63, 64)])
    assert [(k["from"], k["to"]) for k in got["kicks"]] == [(63, 64), (64, 63)]
    assert all(abs(k["signed_kick_ui"]) < 2e-4 for k in got["kicks"])
    # bit 6 100 ps late: 63 -> 64 sits at 0 for 100 ps (wrong way), 64 -> 63 at 127 (wrong way)
    RingSession.late = {6: 100e-12}
    got = model.free_kicks(Corner6(), tmp_path / "late", 6, [(63, 64)])
    up, down = got["kicks"]
    assert up["signed_kick_ui"] == pytest.approx((ring_hz(0) - ring_hz(64)) * 100e-12, abs=3e-4)
    assert down["signed_kick_ui"] == pytest.approx(-(ring_hz(127) - ring_hz(63)) * 100e-12, abs=3e-4)
    assert up["signed_kick_ui"] < -0.03 and down["signed_kick_ui"] < -0.03
    table, _ = model.kick_table(got["kicks"])
    assert set(table) == {(7, 1), (7, -1)}
    # read at a time after the step (the injected ring's first edge): the same late bit's loss
    got = model.free_kicks(Corner6(), tmp_path / "late_at", 6, [(63, 64)], at_s=3.7e-9)
    up = got["kicks"][0]
    excess = up["move_ui"] - got["control_move_ui"] - (ring_hz(64) - ring_hz(63)) * 3.7e-9
    assert excess == pytest.approx((ring_hz(0) - ring_hz(64)) * 100e-12, abs=5e-4)


def test_free_kick_result_takes_the_direction_from_the_step_less_the_control_drift():
    # the control slows by 0.1 %; the step's windows read 3.200 -> 3.199 GHz: the step itself +0.03 %,
    # so a phase gained is an overshoot (+), not a wrong-way move
    control = reading([0.0, 0.0], 3.2e9, 3.1968e9)
    r = model.free_kick_result(46, 47, reading([0.01, 0.01], 3.2e9, 3.199e9), control)
    assert r["signed_kick_ui"] == pytest.approx(+0.01)
    r = model.free_kick_result(47, 46, reading([0.01, 0.01], 3.2e9, 3.195e9), control)
    assert r["signed_kick_ui"] == pytest.approx(-0.01)
