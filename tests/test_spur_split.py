"""Known-answer, order and garbled-input tests of the spur split (meas/spur_split.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import emilc_meas as m  # noqa: E402
import spur_split as ss  # noqa: E402

F_REF, N = 200e6, 16
T_REF = 1 / F_REF
T_RING = T_REF / N
VDD = 1.2


# ---- the sideband of a pattern ------------------------------------------------------------------

def sawtooth(step, m):
    """Edge errors of a sawtooth: every interval `step` off the mean, the last absorbing the rest."""
    x = step * np.arange(m)
    return x - x.mean()


def test_sawtooth_known_answer():
    # each later cycle 1.84 ps short of T_ref / 16 at 3.2 GHz: pi * 3.2e9 * 1.84e-12 / sin(pi / 16)
    # = 0.09481, -20.46 dBc (by hand); a factor of 2 in the pattern is 6 dB and fails
    assert ss.sawtooth_dbc(1.84e-12, 16, 3.2e9) == pytest.approx(-20.463, abs=0.01)
    assert ss.pattern_sideband_dbc(sawtooth(-1.84e-12, 16), 1, 3.2e9) == pytest.approx(-20.463, abs=0.01)
    assert ss.pattern_sideband_dbc(sawtooth(-3.68e-12, 16), 1, 3.2e9) == pytest.approx(-20.463 + 6.021, abs=0.01)
    # 4 edges a period at 800 MHz: pi * 0.8e9 * 1e-12 / sin(pi / 4) = 0.003554, -48.99 dBc
    assert ss.pattern_sideband_dbc(sawtooth(1e-12, 4), 1, 0.8e9) == pytest.approx(-48.985, abs=0.01)
    # the same pattern read over two periods (cycle 2) gives the same sideband
    assert ss.pattern_sideband_dbc(np.tile(sawtooth(1e-12, 4), 2), 2, 0.8e9) == pytest.approx(-48.985, abs=0.01)


def test_pattern_sideband_against_the_waveform_spectrum():
    # a square wave whose edges (both) carry the pattern: the waveform's FFT (emilc_meas.spur_dbc)
    # gives the pattern's sideband times cos(pi f_ref / (2 f_c)) (-0.04 dB at 16 edges a period)
    x = sawtooth(0.2e-12, N)
    fc = N * F_REF
    periods = 24
    rises = np.arange(N * periods) / fc + x[np.arange(N * periods) % N]
    t = np.arange(0.0, periods * T_REF, 0.05e-12)
    idx = np.clip(np.searchsorted(rises, t, side="right") - 1, 0, None)
    v = np.where(t - rises[idx] < 0.5 / fc, 1.0, 0.0)
    expected = ss.pattern_sideband_dbc(x, 1, fc) + 20 * math.log10(math.cos(math.pi * F_REF / (2 * fc)))
    assert m.spur_dbc(t, v, fc, F_REF, after=2 * T_REF) == pytest.approx(expected, abs=0.5)


def test_pattern_garbled_fails():
    with pytest.raises(m.MeasureError):
        ss.pattern_sideband_dbc([0.0, float("nan"), 0.0, 0.0], 1, 8e8)
    with pytest.raises(m.MeasureError):
        ss.pattern_sideband_dbc([], 1, 8e8)
    with pytest.raises(m.MeasureError):
        ss.pattern_sideband_dbc([0.0, 1e-12, 0.0, 0.0], 1, 0.0)


# ---- the ring split -----------------------------------------------------------------------------

def ring_intervals(a, j=3, inject=(-1.0e-12, 1.0e-12), relax=0.0, m=N):
    """Interval deviations (s): later cycles a (plus a relaxation of zero mean over them), the
    injected interval j absorbing the rest, and an injected shape moving inject[0] from j to j + 1."""
    u = np.full(m, a)
    later = [k for k in range(m) if k not in ((j - 1) % m, j, (j + 1) % m, (j + 2) % m)]
    r = relax * np.exp(-np.arange(len(later)) / 3.0)
    u[later] += r - r.mean()
    u[j] = 0.0
    u[j] = -np.sum(u)
    u[j] += inject[0]
    u[(j + 1) % m] += inject[1]
    return u


def errors_of(u):
    x = np.concatenate(([0.0], np.cumsum(u[:-1])))
    return x - x.mean()


def test_ring_split_known_answer():
    u = ring_intervals(0.8e-12, j=3, relax=0.3e-12)
    split = ss.ring_split(errors_of(u))
    assert split["injected"] == 3
    assert split["later_mean"] == pytest.approx(0.8e-12, rel=1e-9)
    # the three parts sum to the pattern, and each is what was put in
    assert np.allclose(split["detune"] + split["inject"] + split["relax"], errors_of(u), atol=1e-18)
    saw = np.full(N, 0.8e-12)
    saw[3] = -15 * 0.8e-12
    assert np.allclose(split["detune"], errors_of(saw), atol=1e-18)
    inj = np.zeros(N)
    inj[3], inj[4] = -1.0e-12, 1.0e-12
    assert np.allclose(split["inject"], errors_of(inj), atol=1e-18)
    assert ss.pattern_sideband_dbc(split["detune"], 1, 3.2e9) == pytest.approx(ss.sawtooth_dbc(0.8e-12, N, 3.2e9),
                                                                                 abs=0.01)
    # twice the relaxation is 6 dB more
    twice = ss.ring_split(errors_of(ring_intervals(0.8e-12, j=3, relax=0.6e-12)))
    assert (ss.pattern_sideband_dbc(twice["relax"], 1, 3.2e9) - ss.pattern_sideband_dbc(split["relax"], 1, 3.2e9)
            == pytest.approx(6.021, abs=0.01))


def test_ring_split_sign_and_edge_order():
    # later cycles long: the free ring is slower than N f_ref; the same edges in reverse order
    # (later cycles short) give the opposite sign
    x = errors_of(ring_intervals(0.8e-12, j=5, inject=(0.0, 0.0)))
    slow = ss.ring_split(x)
    fast = ss.ring_split(x[::-1])
    assert slow["later_mean"] > 0 > fast["later_mean"]
    assert slow["injected"] == 5
    # two edges swapped beside the injected cycle move the injected interval found
    swapped = x.copy()
    swapped[[9, 10]] = swapped[[10, 9]]
    assert ss.ring_split(swapped)["intervals"][9] != pytest.approx(slow["intervals"][9], abs=1e-13)


def test_ring_split_garbled_fails():
    with pytest.raises(m.MeasureError):
        ss.ring_split([0.0, 1e-12, -1e-12, 0.0, 0.0, 0.0, 0.0])   # too few edges
    with pytest.raises(m.MeasureError):
        ss.ring_split([0.0] * 7 + [float("inf")] + [0.0] * 8)


# ---- the whole split on a synthetic whole run ---------------------------------------------------

PERIODS = 26
T0 = 2e-9


def phase_wave(t, rises, kind):
    """A waveform whose rising crossings are `rises` (the phase linear between them): sin(2 pi
    theta), differential about 0 or CMOS about vdd / 2; its falling crossings fall halfway."""
    theta = np.interp(t, rises, np.arange(rises.size), left=np.nan, right=np.nan)
    s = np.sin(2 * math.pi * np.nan_to_num(theta))
    return s if kind == "diff" else VDD / 2 + VDD / 2 * s


def halfway(rises):
    return 0.5 * (rises[:-1] + rises[1:])


def whole_run(a=0.5e-12, path=(0.0, 1.5e-12, 0.0, -1.5e-12), conv_inverting=False, tone=None, ring_n=N):
    """Columns of a synthetic whole run: the reference at T0 + k T_REF, a ring of ring_n edges a
    period with the interval pattern of ring_intervals(a) (its first edge 40 ps after each
    reference edge), div1 on the ring's falling edges + 25 ps (every other one), div2 on div1's
    rising edges + 30 ps, the converter on div2's rising (or, inverting, falling) edges + 100 ps,
    the tap on the converter's rising edges + 200 ps + the path pattern; a tone (offset_hz, dBc)
    added to the tap."""
    u = ring_intervals(a, j=0, inject=(-1.0e-12, 1.0e-12), m=N)
    x = errors_of(u)
    k = np.arange(-N, ring_n * (PERIODS + 2))
    ring = T0 + 40e-12 + k * (T_REF / ring_n) + x[k % N]
    ring_fall = halfway(ring)
    div1 = ring_fall[::2] + 25e-12
    div2 = div1[::2] + 30e-12
    conv = (halfway(div2) if conv_inverting else div2) + 100e-12
    idx = np.arange(conv.size)
    # the tap's path pattern, by the tap edge's place in its reference period
    tap = conv + 200e-12
    place = np.floor(((tap - T0) % T_REF) / (T_REF / 4)).astype(int)
    tap = tap + np.asarray(path)[place % 4]
    del idx
    t = np.arange(T0 + 2e-9, T0 + PERIODS * T_REF, 1e-12)
    refs_t = T0 + np.arange(PERIODS + 1) * T_REF
    ref = np.where(((t - T0) % T_REF) < T_REF / 2, VDD, 0.0)
    data = {"time": t, "v(ref)": ref, "ringd": phase_wave(t, ring, "diff"), "div1d": phase_wave(t, div1, "diff"),
            "div2d": phase_wave(t, div2, "diff"), "v(xtop.ck4m)": phase_wave(t, conv, "cmos"),
            "v(t0)": phase_wave(t, tap, "cmos")}
    if tone is not None:
        offset, dbc = tone
        data["v(t0)"] = data["v(t0)"] + VDD / 2 * 10 ** (dbc / 20) * np.sin(2 * math.pi * (4 * F_REF + offset) * t)
    refs = refs_t[(refs_t > t[0] + 1e-9) & (refs_t < t[-1])][-21:]
    return data, refs


@pytest.fixture(scope="module")
def run():
    data, refs = whole_run()
    return data, refs, ss.loop_split(data, refs, N, VDD, F_REF)


def test_loop_split_known_answer(run):
    data, refs, split = run
    pts = split["points"]
    # the mapping: div1 follows the ring's falling edges, the others their input's rising ones
    assert [pts[n]["from"] for n in ("div1", "div2", "conv", "tap")] == ["fall", "rise", "rise", "rise"]
    assert split["ring_edge"] == "fall"
    assert pts["div1"]["delay"] == pytest.approx(25e-12, abs=0.2e-12)
    assert pts["conv"]["delay"] == pytest.approx(100e-12, abs=0.2e-12)
    assert all(pts[n]["odd"] == 0 for n in ("div1", "div2", "conv", "tap"))
    # the ring between injections 0.5 ps a cycle long: -0.5 / 312.5 = -0.16 % from 16 f_ref
    assert split["detune_rel"] == pytest.approx(-0.5e-12 / (T_RING + 0.5e-12), rel=0.02)
    # at the tap the detuning's sawtooth is one of 4 edges, each 4 a = 2 ps off
    assert split["tap_dbc"]["detune"] == pytest.approx(ss.sawtooth_dbc(2e-12, 4, 4 * F_REF), abs=0.1)
    # the path's pattern is what was added at the tap, and only there
    path = np.array([0.0, 1.5e-12, 0.0, -1.5e-12])
    assert split["tap_dbc"]["path"] == pytest.approx(ss.pattern_sideband_dbc(path, 1, 4 * F_REF), abs=0.1)
    assert split["stage_dbc"]["tap"] == pytest.approx(split["tap_dbc"]["path"], abs=0.1)
    assert split["stage_dbc"]["div2"] < -80 and split["stage_dbc"]["conv"] < -80
    # the tap's pattern is the sum of its parts
    total = sum(split["tap_parts"].values())
    assert np.allclose(total, pts["tap"]["rise"]["errors"] - pts["tap"]["rise"]["errors"].mean(), atol=1e-15)
    names = [name for name, _ in ss.figures(split)]
    assert names == ["spur_ring_dbc", "spur_div1_dbc", "spur_div2_dbc", "spur_conv_dbc", "spur_tap_dbc",
                     "spur_detune_dbc", "spur_inject_dbc", "spur_relax_dbc", "spur_path_dbc"]
    assert ss.largest(split) == "detune"      # -42.96 against -48.5 dBc (path)
    assert len(ss.report_lines(split, "test")) >= 6


def test_loop_split_twice_the_path_is_6_db():
    data, refs = whole_run(path=(0.0, 3.0e-12, 0.0, -3.0e-12))
    twice = ss.loop_split(data, refs, N, VDD, F_REF)
    data, refs = whole_run()
    once = ss.loop_split(data, refs, N, VDD, F_REF)
    assert twice["tap_dbc"]["path"] - once["tap_dbc"]["path"] == pytest.approx(6.02, abs=0.1)


def test_loop_split_inverting_stage():
    data, refs = whole_run(conv_inverting=True)
    split = ss.loop_split(data, refs, N, VDD, F_REF)
    assert split["points"]["conv"]["from"] == "fall"
    assert split["points"]["conv"]["delay"] == pytest.approx(100e-12, abs=0.2e-12)


@pytest.mark.parametrize("offset", [F_REF, -F_REF])
def test_loop_split_waveform_larger_sideband_on_either_side(offset):
    data, refs = whole_run(a=0.1e-12, path=(0.0, 0.0, 0.0, 0.0), tone=(offset, -20.0))
    split = ss.loop_split(data, refs, N, VDD, F_REF)
    assert split["points"]["tap"]["fft_dbc"] == pytest.approx(-20.0, abs=0.5)
    # a lone tone at -20 dBc is half phase, half amplitude modulation: its edges move by a pattern
    # of -26 dBc on either side
    assert split["points"]["tap"]["sideband_dbc"] == pytest.approx(-26.02, abs=0.5)


def test_loop_split_missing_and_garbled_fail():
    data, refs = whole_run()
    lost = dict(data)
    del lost["div1d"]
    with pytest.raises(m.MeasureError):
        ss.loop_split(lost, refs, N, VDD, F_REF)
    bad = dict(data)
    bad["v(t0)"] = data["v(t0)"].copy()
    bad["v(t0)"][1000] = float("nan")
    with pytest.raises(m.MeasureError):
        ss.loop_split(bad, refs, N, VDD, F_REF)
    short = dict(data)
    short["ringd"] = data["ringd"][:-1]
    with pytest.raises(m.MeasureError):
        ss.loop_split(short, refs, N, VDD, F_REF)
    with pytest.raises(m.MeasureError):
        ss.loop_split(data, refs[:2], N, VDD, F_REF)            # one period
    with pytest.raises(m.MeasureError):
        ss.loop_split(data, refs[::-1], N, VDD, F_REF)          # reference edges out of order


def test_loop_split_unlocked_ring_fails():
    # a ring of 15 edges a period: not locked, its pattern is refused
    data, refs = whole_run(ring_n=15)
    with pytest.raises(m.MeasureError):
        ss.loop_split(data, refs, N, VDD, F_REF)


def test_run_folder_missing_and_garbled_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        ss.run_data(tmp_path)                                   # no whole/loop.txt
    (tmp_path / "whole").mkdir()
    (tmp_path / "whole" / "loop.txt").write_text(" time v(ref)\n 0 0\n 1e-9 1.2\n")
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(m.MeasureError):
        ss.run_data(tmp_path)                                   # no .param vdd
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    data, vdd, _ = ss.run_data(tmp_path)
    assert vdd == 1.2
    with pytest.raises(m.MeasureError):
        ss.judged_refs(data, vdd)                               # too few reference edges


def test_edge_places(run):
    _, _, split = run
    # the ring's first edge 40 ps after the reference edge (plus its own error, some 4 ps), the
    # tap's edges in order
    assert split["points"]["ring"]["rise"]["place"][0] == pytest.approx(40e-12, abs=8e-12)
    assert np.all(np.diff(split["points"]["tap"]["rise"]["place"]) > 0)
