"""Tests of the dacmm bench's measurements (meas/dacmm_meas.py) and its header and code-source writing
(benches/dacmm.py): known steps at known carries, the four stages' mean, the worst carry picked in
either order, the sign of a step, the ring's LSB from three frequencies, and missing or garbled
ngspice output."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dacmm as bench  # noqa: E402  (benches/dacmm.py; it puts meas/ on the path)
import dacmm_meas as m  # noqa: E402  (meas/ is on the path through benchlib)
import emilc_meas  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 1.6e-6
BASE = 0.6e-3


CARRIES = m.carry_codes()
CODES = m.measured_codes(CARRIES)
Error = emilc_meas.MeasureError


def ideal(extra=None):
    """[stage, code index] of an ideal DAC (BASE + code LSB), with extra {(stage, carry): LSB} added
    to every code above that carry."""
    codes = np.array(CODES, dtype=float)
    table = np.array([BASE + codes * LSB for _ in range(4)])
    for (stage, carry), value in (extra or {}).items():
        table[stage, codes > carry] += value * LSB
    return table


# ---- codes and carries ---------------------------------------------------------------------------

def test_carries_of_three_bits_or_more():
    assert CARRIES == [7, 15, 23, 31, 39, 47, 55, 63, 71, 79, 87, 95, 103, 111, 119]
    assert m.carry_codes(7, 6) == [63]
    assert [m.carry_size(c) for c in (7, 15, 31, 63, 8, 0)] == [3, 4, 5, 6, 0, 0]
    assert CODES[:3] == [0, 7, 8] and CODES[-3:] == [119, 120, 127] and len(CODES) == 32


def test_carry_out_of_range_fails():
    with pytest.raises(Error):
        m.measured_codes([127])
    with pytest.raises(Error):
        m.carry_codes(7, 7)


# ---- steps, the stages' mean, statistics ------------------------------------------------------------

def test_nominal_lsb_known_answer():
    lsb, per_stage = m.nominal_lsb(ideal(), CODES)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert np.allclose(per_stage, LSB)


def test_nominal_lsb_falling_dac_fails():
    with pytest.raises(Error):
        m.nominal_lsb(ideal()[:, ::-1], CODES)


def test_ring_step_is_the_mean_of_the_four_stages():
    # stage 0 steps 2 LSB at 63/64 (1 LSB extra), the others 1: the ring steps 1.25 LSB there
    ring = m.ring_steps_lsb(np.array([ideal({(0, 63): 1.0})]), CODES, CARRIES, LSB)
    k = CARRIES.index(63)
    assert ring[0, k] == pytest.approx(1.25)
    others = np.delete(ring[0], k)
    assert np.allclose(others, 1.0)


def test_step_sign_follows_the_code():
    # a stage that loses 3 LSB above 31 steps -2 LSB there: the ring's step is (1+1+1-2)/4 = 0.25
    ring = m.ring_steps_lsb(np.array([ideal({(2, 31): -3.0})]), CODES, CARRIES, LSB)
    assert ring[0, CARRIES.index(31)] == pytest.approx(0.25)


def sample_set(first, second):
    """Three samples: carry 31/32 steps 1 + first[i], carry 95/96 steps 1 + second[i] (every stage)."""
    tables = []
    for a, b in zip(first, second):
        extra = {}
        for stage in range(4):
            extra[(stage, 31)] = a
            extra[(stage, 95)] = b
        tables.append(ideal(extra))
    return np.array(tables)


def test_statistics_known_answer():
    ring = m.ring_steps_lsb(sample_set([0.0, 0.5, 1.0], [0.0, 0.0, 0.0]), CODES, CARRIES, LSB)
    mean, sigma = m.carry_statistics(ring)
    k = CARRIES.index(31)
    assert mean[k] == pytest.approx(1.5)
    assert sigma[k] == pytest.approx(0.5)            # sample standard deviation of 1, 1.5, 2
    assert np.allclose(np.delete(sigma, k), 0.0)


def test_worst_carry_picked_in_both_orders():
    wide = [0.0, 0.6, 1.2]      # mean 1.6, sigma 0.6: 3.4 LSB
    narrow = [0.5, 0.6, 0.7]    # mean 1.6, sigma 0.1: 1.9 LSB
    ring = m.ring_steps_lsb(sample_set(wide, narrow), CODES, CARRIES, LSB)
    value, carry = m.worst_carry_m3s(ring, CARRIES)
    assert (value, carry) == (pytest.approx(3.4), 31)
    ring = m.ring_steps_lsb(sample_set(narrow, wide), CODES, CARRIES, LSB)
    value, carry = m.worst_carry_m3s(ring, CARRIES)
    assert (value, carry) == (pytest.approx(3.4), 95)


def test_one_sample_has_no_sigma():
    ring = m.ring_steps_lsb(np.array([ideal()]), CODES, CARRIES, LSB)
    with pytest.raises(Error):
        m.carry_statistics(ring)


def test_nonmonotonic_counts_the_rings_negative_steps():
    tables = np.array([
        ideal(),                                                   # monotonic
        ideal({(s, 63): -1.5 for s in range(4)}),                  # ring steps -0.5 at 63/64
        ideal({(1, 63): -3.0}),                                    # one stage -2, ring +0.25: monotonic
        ideal({(s, 119): -1.2 for s in range(4)}),                 # ring steps -0.2 at 119/120
    ])
    ring = m.ring_steps_lsb(tables, CODES, CARRIES, LSB)
    assert m.nonmonotonic_samples(ring) == 2


def test_missing_carry_code_fails():
    with pytest.raises(Error):
        m.steps(ideal()[:, 1:], CODES[1:], [0] + CARRIES)


def test_nonpositive_lsb_fails():
    with pytest.raises(Error):
        m.ring_steps_lsb(np.array([ideal()]), CODES, CARRIES, 0.0)


# ---- the ring's LSB in % of the frequency ---------------------------------------------------------

def test_lsb_at_each_carry_known_answer():
    f = lambda c: 2.6e9 + 6.0e6 * c + 5.0e3 * c * c     # a convex curve: exact on the parabola
    pcts = m.lsb_pct_at([7, 63, 119], f(0), f(64), f(127))
    for pct, c in zip(pcts, [7, 63, 119]):
        assert pct == pytest.approx(100 * (6.0e6 + 1.0e4 * (c + 0.5)) / f(c), rel=1e-6)
    assert pcts[0] > pcts[2]                              # relative steps shrink up the curve here


def test_worst_carry_pct_weights_each_carry_by_its_lsb():
    ring = m.ring_steps_lsb(sample_set([0.0, 0.6, 1.2], [0.0, 0.6, 1.2]), CODES, CARRIES, LSB)   # 3.4 LSB at both
    lsbs = np.full(len(CARRIES), 0.2)
    lsbs[CARRIES.index(95)] = 0.25
    assert m.worst_carry_pct(ring, CARRIES, lsbs) == (pytest.approx(0.85), 95)
    lsbs[CARRIES.index(31)] = 0.3
    assert m.worst_carry_pct(ring, CARRIES, lsbs) == (pytest.approx(1.02), 31)


def test_lsb_at_carries_falling_curve_fails():
    with pytest.raises(Error):
        m.lsb_pct_at([63], 3.0e9, 2.9e9, 3.4e9)


def test_lsb_frequencies_out_of_order_fail():
    with pytest.raises(Error):
        m.lsb_pct_at([63], 3.2e9, 3.0e9, 3.4e9)
    with pytest.raises(Error):
        m.lsb_pct_at([63], 0.0, 3.0e9, 3.4e9)


# ---- ngspice's output -----------------------------------------------------------------------------

def test_sweep_read_at_whole_indices():
    table = m.read_sweep(CASES / "dacmm_sweep_good.txt", 3)
    assert table.shape == (4, 3)
    assert np.allclose(table[0], [6.0e-4, 6.1e-4, 6.3e-4])
    assert np.allclose(table[3], [6.0e-4, 6.1e-4, 6.3e-4])
    assert np.allclose(table[1], [6.1e-4, 6.2e-4, 6.4e-4])


@pytest.mark.parametrize("name, count", [
    ("dacmm_sweep_no_column.txt", 3),     # im3 missing
    ("dacmm_sweep_garbled.txt", 3),       # a garbled number
    ("dacmm_sweep_short.txt", 3),         # ends before the last code
    ("dacmm_sweep_good.txt", 4),          # fewer codes than the sweep should hold
    ("dacmm_sweep_sign.txt", 3),          # currents of the wrong sign
    ("dacmm_no_such_file.txt", 3),        # missing
])
def test_bad_sweep_fails(name, count):
    with pytest.raises(Error):
        m.read_sweep(CASES / name, count)


# ---- the bench's header and code sources ------------------------------------------------------------

def test_mismatch_header_from_the_plain_one():
    text = bench.mismatch_header((CASES / "dacmm_header_tt.spice").read_text())
    assert "cornerMOShv.lib mos_tt_mismatch" in text and "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text and "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text and ".param vddh=2.5" in text


def test_headers_from_a_sample_header():
    sample = (CASES / "dacmm_header_sample.spice").read_text()
    text = bench.mismatch_header(sample)
    assert "seed" not in text and text.count("_mismatch") == 5 and "mismatch_mismatch" not in text
    plain = bench.plain_header(sample)
    assert "mismatch" not in plain and "seed" not in plain
    assert "cornerMOShv.lib mos_ss\n" in plain and "cornerHBT.lib hbt_wcs\n" in plain


def test_header_without_a_kit_library_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header((CASES / "dacmm_header_no_hbt.spice").read_text())


def test_bit_sources_hold_each_code_at_its_index():
    codes = [0, 7, 8, 127]
    lines = bench.bit_sources(codes).splitlines()
    assert len(lines) == 7
    # bit 0: 0 at index 0, flips up in the first eighth of 0..1, down in the first eighth of 1..2, ...
    assert lines[0] == "bf0 f0 0 v = {vdd}*pwl(v(idx), 0, 0, 0.0625, 0, 0.0635, 1, 1.0625, 1, 1.0635, 0, 2.0625, 0, 2.0635, 1, 3, 1)"
    assert lines[3] == "bf3 f3 0 v = {vdd}*pwl(v(idx), 0, 0, 1.4375, 0, 1.4385, 1, 3, 1)"
    assert lines[6] == "bf6 f6 0 v = {vdd}*pwl(v(idx), 0, 0, 2.8125, 0, 2.8135, 1, 3, 1)"


def test_bit_sources_at_whole_indices_are_the_codes():
    codes = [0, 7, 8, 15, 16, 127]
    for bit, line in enumerate(bench.bit_sources(codes).splitlines()):
        words = line.split("pwl(v(idx), ")[1].rstrip(")").split(", ")
        xs, ys = [float(w) for w in words[::2]], [int(w) for w in words[1::2]]
        assert all(b > a for a, b in zip(xs, xs[1:]))
        for i, code in enumerate(codes):
            assert np.interp(i, xs, ys) == (code >> bit) & 1


# ---- the DC deck: the fine DAC and its bias cut from the ring's subcircuit text ---------------------

RING = (CASES / "dacmm_ring.sp").read_text()


def kept_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_dac_deck_keeps_the_dac_and_drops_the_core():
    text, kept, dropped = bench.dac_subckt(RING)
    assert text.splitlines()[0] == (".subckt ring_dac vddh vss ib f0 f1 f2 f3 f4 f5 f6 "
                                    "tm1 tm2 tm3 tm4 tl1 tl2 tl3 tl4")
    assert text.rstrip().endswith(".ends ring_dac")
    # kept: the reference, the DAC's bias and rail, the drivers with their loads, tails, pairs, sinks
    for name in ("xmref", "xmcp", "xpd", "xpo1", "xmdr", "xcgd", "xpo2", "xmrp", "xrpr", "xmfl", "xmbl", "xcdl",
                 "xi1n0", "xdpp6", "xdnn6", "xcl0p", "xci5", "xm1t", "xm4l", "xm2a6", "xm3b0", "xm4u6"):
        assert name in kept
    # dropped: the 16 HBTs, the 8 stage loads, the 112 band units and switches, the decoder's 25
    assert sum(n.startswith("xq") for n in dropped) == 16
    assert {f"xr{k}{s}" for k in range(1, 5) for s in "pn"} <= set(dropped)
    assert sum(n.startswith(("xc1", "xc2", "xc3", "xc4", "xs")) for n in dropped) == 112
    assert {"xrt0", "xrt6", "xmt0a0", "xmt6a2"} <= set(dropped)
    assert len(kept) + len(dropped) == len(kept_lines(RING))
    assert len(kept) == 173 and len(dropped) == 161
    assert not set(kept) & set(dropped)
    # the kept lines word for word, and no node of the ring's core or band code left
    source = {line.split()[0]: line for line in kept_lines(RING)}
    body = kept_lines(text)
    assert body == [source[n] for n in kept]
    nodes = {w for line in body for w in line.split()[1:] if "=" not in w}
    for gone in ("xp", "xn", "op", "on", "s2p", "s3n", "c0", "c2", "bt0", "b1p0"):
        assert gone not in nodes
    assert sum(line.startswith(".param") for line in text.splitlines()) == 3


def test_parked_deck_keeps_every_device_in_its_place_on_vss():
    text, kept, dropped = bench.dac_subckt(RING, park=True)
    body = kept_lines(text)
    assert [line.split()[0] for line in body] == [line.split()[0] for line in kept_lines(RING)]
    parked = {line.split()[0]: line for line in body}
    assert parked["xq1m1"] == "xq1m1 vss vss vss vss npn13G2 Nx=1"
    assert parked["xr2p"] == "xr2p vss vss vss rppd w=2u l=3.7u b=0"
    assert parked["xc3n6"] == "xc3n6 vss vss cap_cmim w={cb6} l={cb6}"
    assert parked["xm1u0"] == "xm1u0 u10 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1"


def test_missing_unit_sink_fails():
    with pytest.raises(bench.BenchError, match="unit sink"):
        bench.dac_subckt("\n".join(line for line in RING.splitlines() if not line.startswith("xm2u3 ")))


def test_missing_steering_switch_fails():
    with pytest.raises(bench.BenchError, match="steering pair"):
        bench.dac_subckt("\n".join(line for line in RING.splitlines() if not line.startswith("xm4b5 ")))


def test_missing_tail_mirror_fails():
    with pytest.raises(bench.BenchError, match="tail mirror"):
        bench.dac_subckt("\n".join(line for line in RING.splitlines() if not line.startswith("xm3l ")))


def cascoded_ring(text, gate="ib"):
    """RING with every tail cascoded as analog/ring.sp draws it: the mirror's drain on ctmK / ctlK,
    a cascode (gate vdl) from there to the tail node"""
    for k in range(1, 5):
        for name, node, m in ((f"xm{k}t", f"tm{k}", 50), (f"xm{k}l", f"tl{k}", 4)):
            old = f"{name} {node} ib vss vss"
            assert old in text
            text = text.replace(old, f"{name} c{node} {gate} vss vss").replace(
                ".ends ring", f"{name}c {node} vdl c{node} vss sg13_hv_nmos w=4u l=0.45u m={m}\n.ends ring")
    return text


def test_cascoded_tails_are_kept_with_their_mirrors():
    text, kept, dropped = bench.dac_subckt(cascoded_ring(RING))
    for name in ("xm1t", "xm1tc", "xm4l", "xm4lc"):
        assert name in kept
    assert len(kept) == 181 and len(dropped) == 161


def test_cascode_on_no_mirror_fails():
    with pytest.raises(bench.BenchError, match="tail mirror"):
        bench.dac_subckt(cascoded_ring(RING).replace("xm2l ctl2 ib vss vss", "xm2l ctl2 gd vss vss"))


def test_sink_of_the_wrong_size_fails():
    with pytest.raises(bench.BenchError, match="unit sink"):
        bench.dac_subckt(RING.replace("xm1u6 u16 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64",
                                      "xm1u6 u16 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32"))


def test_missing_hbt_on_a_tail_fails():
    with pytest.raises(bench.BenchError, match="tl2"):
        bench.dac_subckt("\n".join(line for line in RING.splitlines() if not line.startswith("xq2l1 ")))


def test_kept_device_on_the_core_fails():
    # a tail node tied to a stage output: the DAC no longer separates from the HBTs' nodes
    with pytest.raises(bench.BenchError, match="collector or base"):
        bench.dac_subckt(RING.replace(".ends ring", "xbad tm1 xp vss vss sg13_hv_nmos w=1u l=1u\n.ends ring"))


def test_garbled_ring_fails():
    with pytest.raises(bench.BenchError, match="xm3a4"):
        bench.dac_subckt((CASES / "dacmm_ring_garbled.sp").read_text())
    with pytest.raises(bench.BenchError, match="no .subckt ring"):
        bench.dac_subckt(RING.replace(".subckt ring ", ".subckt rung "))
    with pytest.raises(bench.BenchError, match=".ends"):
        bench.dac_subckt(RING.replace(".ends ring", ""))
    with pytest.raises(bench.BenchError, match="model"):
        bench.dac_subckt(RING.replace("xmcp pd ib vss vss sg13_hv_nmos", "xmcp pd ib vss vss nmos4"))
    with pytest.raises(bench.BenchError, match="does not read"):
        bench.dac_subckt(RING.replace("xmref ib ib", "mref ib ib"))


def test_continuation_lines_are_joined():
    text = RING.replace("xm1u0 u10 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1",
                        "xm1u0 u10 gd vss vss sg13_hv_nmos\n+ w={wd} l={ld} m=1")
    out, kept, _ = bench.dac_subckt(text)
    assert "xm1u0 u10 gd vss vss sg13_hv_nmos  w={wd} l={ld} m=1" in out and "xm1u0" in kept


def test_tail_sources_hold_each_tail():
    volts = {t: 1.4 + 0.01 * i for i, t in enumerate(bench.TAILS)}
    lines = bench.tail_sources(volts).splitlines()
    assert lines[0] == "vtm1 tm1 0 1.400000" and lines[-1] == "vtl4 tl4 0 1.470000" and len(lines) == 8
