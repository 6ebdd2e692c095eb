"""Measurements of the dacmm bench (benches/dacmm.py): the fine DAC's current steps at its major
carries, over mismatch samples, in nominal LSB and in % of the ring's frequency.

A table of currents is an array I[sample, stage, code index] of each stage's main-pair current
(both emitters of its main pair: at DC they carry the main tail's fixed units and the DAC's units
that the code steers there), at the codes of `codes` (increasing). Every carry c -> c + 1 whose
two codes are both in `codes` gives a step I[c + 1] - I[c].

How the four stages combine: the ring's period is the sum of its four stages' delays, and at the
nominal design every stage's delay has the same sensitivity to its main-pair current (the four
stages are alike and each sees the same loads), so to first order the ring's frequency step at a
code step is that sensitivity times the mean of the four stages' current steps. A sample's ring
step is therefore the mean of its four stages' steps; the statistics are taken over the samples
of that ring step (per stage figures are printed beside them as comments).
"""

import numpy as np

from emilc_meas import MeasureError, read_wrdata

FINE_BITS = 7
STAGES = 4


def carry_codes(bits=FINE_BITS, least=3):
    """The codes c whose step to c + 1 carries `least` bits or more (c + 1 a multiple of 2^least),
    e.g. 7, 15, ..., 119 for 7 bits and least 3."""
    if least < 1 or least >= bits:
        raise MeasureError(f"a carry of {least} bits in a {bits}-bit code does not exist")
    return [c for c in range((1 << bits) - 1) if (c + 1) % (1 << least) == 0]


def carry_size(code):
    """How many bits the step code -> code + 1 carries (the trailing ones of code)."""
    if code < 0:
        raise MeasureError(f"no carry from a negative code {code}")
    size = 0
    while code & 1:
        size += 1
        code >>= 1
    return size


def measured_codes(carries, bits=FINE_BITS):
    """The codes a sweep measures: both sides of every carry, and the ends 0 and 2^bits - 1 (which
    give the nominal LSB), increasing."""
    top = (1 << bits) - 1
    codes = {0, top}
    for c in carries:
        if not 0 <= c < top:
            raise MeasureError(f"carry {c}/{c + 1} is outside the {bits}-bit code range")
        codes |= {c, c + 1}
    return sorted(codes)


def read_sweep(path, count, stages=STAGES):
    """One sample's currents from an ngspice wrdata file of a DC sweep over the code index 0 ..
    count - 1 (its scale column, at a step that divides 1: the rows at whole indices are the
    codes), with one column im1 .. im<stages> a stage (amperes, main-pair current, positive).
    Returns an array [stage, code index]. A missing file or column, whole indices other than
    0 .. count - 1 once each, nan, or a current that is not positive raises MeasureError."""
    data = read_wrdata(path)
    names = [f"im{k}" for k in range(1, stages + 1)]
    missing = [n for n in names if n not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    scale = next(iter(data.values()))
    whole = np.abs(scale - np.round(scale)) < 1e-6
    index = np.round(scale[whole]).astype(int)
    if len(index) != count or np.any(index != np.arange(count)):
        raise MeasureError(f"{path}: the sweep's whole indices are not 0 .. {count - 1} once each")
    table = np.array([data[n][whole] for n in names])
    if np.any(table <= 0):
        raise MeasureError(f"{path}: a main-pair current is not positive (sign or column swapped?)")
    return table


def _index(codes):
    codes = list(codes)
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise MeasureError("the measured codes must increase")
    return {c: i for i, c in enumerate(codes)}


def nominal_lsb(table, codes, bits=FINE_BITS):
    """One LSB of each stage of a nominal table [stage, code index]: (I(top) - I(0)) / top, where
    top = 2^bits - 1; the mean over the stages is returned with the per-stage values. A DAC that
    does not rise from 0 to top raises."""
    where = _index(codes)
    top = (1 << bits) - 1
    if 0 not in where or top not in where:
        raise MeasureError(f"the nominal LSB needs codes 0 and {top}")
    table = np.asarray(table, dtype=float)
    per_stage = (table[..., where[top]] - table[..., where[0]]) / top
    if np.any(per_stage <= 0):
        raise MeasureError("the nominal DAC current does not rise from code 0 to the top code")
    return float(np.mean(per_stage)), per_stage


def steps(table, codes, carries):
    """The current steps I[c + 1] - I[c] at each carry c: table [..., code index] -> [..., carry]."""
    where = _index(codes)
    absent = [c for c in carries if c not in where or c + 1 not in where]
    if absent:
        raise MeasureError(f"carries {absent} lack a measured code on one side")
    table = np.asarray(table, dtype=float)
    return np.stack([table[..., where[c + 1]] - table[..., where[c]] for c in carries], axis=-1)


def ring_steps_lsb(tables, codes, carries, lsb):
    """Each sample's ring step at each carry, in LSB: the mean over the four stages of the stages'
    steps, divided by the nominal LSB. tables [sample, stage, code index] -> [sample, carry]."""
    if not lsb > 0:
        raise MeasureError(f"the nominal LSB must be positive, not {lsb!r}")
    tables = np.asarray(tables, dtype=float)
    if tables.ndim != 3:
        raise MeasureError("the tables must be [sample, stage, code]")
    return steps(tables, codes, carries).mean(axis=1) / lsb


def carry_statistics(ring_lsb):
    """Mean and sigma (sample standard deviation) over the samples of each carry's ring step:
    [sample, carry] -> (mean [carry], sigma [carry]). Fewer than two samples raise."""
    ring_lsb = np.asarray(ring_lsb, dtype=float)
    if ring_lsb.ndim != 2 or ring_lsb.shape[0] < 2:
        raise MeasureError("mean and sigma need at least two samples")
    if not np.all(np.isfinite(ring_lsb)):
        raise MeasureError("a step is nan or inf")
    return ring_lsb.mean(axis=0), ring_lsb.std(axis=0, ddof=1)


def worst_carry_m3s(ring_lsb, carries):
    """The largest mean + 3 sigma over the carries of the ring step, in LSB, and its carry c (the
    step c -> c + 1)."""
    mean, sigma = carry_statistics(ring_lsb)
    m3s = mean + 3 * sigma
    k = int(np.argmax(m3s))
    return float(m3s[k]), carries[k]


def nonmonotonic_samples(ring_lsb):
    """How many samples hold a negative ring step at any of the measured carries."""
    ring_lsb = np.asarray(ring_lsb, dtype=float)
    return int(np.sum(np.any(ring_lsb < 0, axis=-1)))


def lsb_pct_at(carries, f_low, f_mid, f_high, mid=64, top=(1 << FINE_BITS) - 1):
    """One fine LSB in % of the frequency at each carry c -> c + 1, from a band's free-running
    frequencies at fine codes 0, mid and top: the parabola through the three points (the fine
    curve is slightly convex), its slope at c + 0.5 over its frequency at c. Frequencies that do
    not rise with the code, or a parabola that does not rise at a carry, raise."""
    if not (0 < f_low < f_mid < f_high):
        raise MeasureError(f"the band's frequencies do not rise with the code: {f_low!r}, {f_mid!r}, {f_high!r}")
    a, b, c = np.polyfit([0.0, float(mid), float(top)], [f_low, f_mid, f_high], 2)
    out = []
    for code in carries:
        slope = 2 * a * (code + 0.5) + b
        value = (a * code + b) * code + c
        if not slope > 0:
            raise MeasureError(f"the band's curve does not rise at {code}/{code + 1}")
        out.append(100 * slope / value)
    return np.array(out)


def worst_carry_pct(ring_lsb, carries, lsb_pcts):
    """The largest (mean + 3 sigma) x one LSB in % over the carries, each carry with its own LSB
    (lsb_pct_at), and its carry c."""
    mean, sigma = carry_statistics(ring_lsb)
    pct = (mean + 3 * sigma) * np.asarray(lsb_pcts, dtype=float)
    k = int(np.argmax(pct))
    return float(pct[k]), carries[k]
