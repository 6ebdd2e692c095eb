"""Bench dacmm: the fine DAC's current steps at its major carries over fixed-seed mismatch
samples of the ring, at DC, and the ring's own LSB near 3.2 GHz to give them in % of the frequency.

Circuit (DC): the ring alone (the netlist that signoff hands over for cell ring: the extraction
where the ring is drawn, which holds the schematic's devices, or the schematic), its reference
fed 50 uA from vddh by a bench current source (the bandgap's mirror output, as the ring's own
operating point is taken), the band code at 0 (the band bank holds no DC current) and the fine
code set by seven bench sources. The fine code follows a swept index: the index runs over the
measured codes (both sides of every carry of 3 bits or more, 7/8 ... 119/120, and the ends 0
and 127), and between two measured codes the bits that change flip one at a time, each in its
own eighth of the interval (a B source's pwl of the index), so that the DC sweep, at INDEX_STEP a
point, reaches every code from the last solution through single-bit steps; only the points at
whole indices are read. (Bits moved together and linearly, as first written, left the local-domain
DAC of the ring's next design with no operating point at index 1.5 of its first sample:
docs/failures/dacmm-dc-cost.md.) Each stage's main-pair
current, the two emitter currents of qkm1 and qkm2, is what the stage's main tail carries at DC:
the tail's fixed units and the DAC units that the code steers there.

Mismatch: one ngspice session (pipe mode) holds the deck with the corner's header turned into the
kit's mismatch sections (mos_*_mismatch, res_*_mismatch, cap_*_mismatch, hbt_*_mismatch); for each
sample, `setseed SEED` and `mc_source` load the circuit again and draw every agauss of the kit's
devices anew, then the sweep runs. Seeds are fixed: SEEDS. A nominal session (the corner's own
header, no mismatch) runs the same sweep once and gives one nominal LSB, (I(127) - I(0)) / 127,
the mean of the four stages.

Steps: a sample's ring step at carry c is the mean over the four stages of I(c + 1) - I(c), in
nominal LSB (meas/dacmm_meas.py says why the stages combine by their mean). Per carry, the mean and the
sigma over the samples; the figure carry_step_m3s_pct is the largest over the carries of mean + 3
sigma times that carry's LSB in % of the frequency. nonmonotonic_samples counts the samples with a negative ring
step at any measured carry.

How signoff judges it: a [[spec]] row with `samples = N` would have signoff run the bench once a
sample with that sample's header (mismatch sections, `.option seed`) and judge every sample, or
a statistic of the samples' figures; here the bench draws its own samples in one session, so its
rows (dac_match, dac_monotonic) carry no `samples` key, run at tt (`corners`, with the reason),
and judge one figure each that is already the statistic over the bench's samples. A sample's
header handed over all the same (`signoff sim ... --samples N`) is turned back into the plain one
(plain_header) and the bench still draws its own SEEDS.

LSB in % of the frequency (nominal, measured, not argued): the free-running ring in its loop loads
(benchlib.RING_CIRCUIT: bandgap, idle injector, output wire, first divider), nominal header, one
transient a code (benchlib.FreeRing, 4.7 ns at 5 ps, the frequency after 1.2 ns): the binary band
search at fine 64 that the logic runs (meas/lockmatch.py) for the band nearest 3.2 GHz, then fine 0
and 127 of that band; one LSB at carry c = the slope at c + 0.5 of the parabola through the three
frequencies over its frequency at c (meas/dacmm_meas.lsb_pct_at: the fine curve is slightly
convex; the figure weighs each carry's mean + 3 sigma by its own LSB).
"""

import re

import numpy as np

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, FINES, BenchError, Corner, FreeRing, NgspiceSession, bench_main,
                      progress, ring_session)
import dacmm_meas as dacmm  # noqa: E402 (meas/ is on the path once benchlib is imported)
import lockmatch as lm  # noqa: E402

TARGET = 3.2e9
SEEDS = list(range(1, 101))     # one sample a seed
INDEX_STEP = 0.125              # sweep points a measured code: 8
# The three sessions follow one another and end on the long one (the samples: about 54 CPU seconds a
# sample, docs/failures/dacmm-dc-cost.md), the pool's "long" class (benchlib.ngspice_slot)
PRIORITY = "long"
STAGES = dacmm.STAGES
CARRIES = dacmm.carry_codes(FINE_BITS, 3)
CODES = dacmm.measured_codes(CARRIES, FINE_BITS)
KIT_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def mismatch_header(text):
    """The corner's header with the kit's mismatch sections in place of its plain ones (each .lib
    line of KIT_SECTIONS: SECTION -> SECTION_mismatch) and no `.option seed` line (the session sets
    each sample's seed). A header that lacks one of those libraries raises."""
    lines, found = [], set()
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.options?\s+seed\s*=", line):
            continue
        match = re.match(r"(?i)^(\s*\.lib\s+\S*?(corner\w+\.lib))\s+(\w+?)(_mismatch)?\s*$", line)
        if match and match.group(2) in KIT_SECTIONS:
            found.add(match.group(2))
            line = f"{match.group(1)} {match.group(3)}_mismatch"
        lines.append(line)
    missing = sorted(set(KIT_SECTIONS) - found)
    if missing:
        raise BenchError(f"the corner's header has no .lib line of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def plain_header(text):
    """The corner's header with any mismatch section of the kit turned back into its plain one and
    no seed (for the nominal runs, if signoff handed a sample's header)."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.options?\s+seed\s*=", line):
            continue
        lines.append(re.sub(r"(?i)^(\s*\.lib\s+\S*corner\w+\.lib\s+\w+?)_mismatch\s*$", r"\1", line))
    return "\n".join(lines) + "\n"


def bit_sources(codes, bits=FINE_BITS):
    """B sources bf0..bf6 on nodes f0..f6: bit j of codes[i] (0 or vdd) at index i; between i and
    i + 1 a bit that changes flips within 0.001 at i + (j + 0.5) / 8, each bit in its own eighth,
    so that a sweep at INDEX_STEP flips one bit a point and no bit ever sits between levels (a pwl
    of v(idx))."""
    lines = []
    for bit in range(bits):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for i in range(len(codes) - 1):
            old, new = (codes[i] >> bit) & 1, (codes[i + 1] >> bit) & 1
            if old != new:
                x = i + (bit + 0.5) / 8
                points += [(x, old), (x + 1e-3, new)]
        points.append((len(codes) - 1.0, (codes[-1] >> bit) & 1))
        lines.append(f"bf{bit} f{bit} 0 v = {{vdd}}*pwl(v(idx), " + ", ".join(f"{x:g}, {y}" for x, y in points) + ")")
    return "\n".join(lines)


DC_CIRCUIT = """
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
* the reference: 50 uA from vddh (the bandgap's mirror output)
iib vddh ib 50u
xring vddh 0 ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
* the code index and the fine bits that follow it
vidx idx 0 0
{bits}
* a start value for the reference node (its diode at 0 V sent the HBTs' self-heating node to NaN in
* the first Newton steps), and room for Newton's steps at each sweep point
.nodeset v(ib)=0.76
.options itl2=200
"""


def emitters(stage):
    return (f"@q.xring.xq{stage}m1.qnpn13g2[ie]", f"@q.xring.xq{stage}m2.qnpn13g2[ie]")


def sweep(spice, name):
    """One DC sweep over the index on the loaded circuit; returns [stage, code index] (A)."""
    saved = " ".join(e for k in range(1, STAGES + 1) for e in emitters(k))
    lets = [f"let im{k} = -({emitters(k)[0]} + {emitters(k)[1]})" for k in range(1, STAGES + 1)]
    spice.do(f"save {saved}", f"dc vidx 0 {len(CODES) - 1} {INDEX_STEP:g}", *lets,
             f"wrdata {name} " + " ".join(f"im{k}" for k in range(1, STAGES + 1)), "destroy all")
    return dacmm.read_sweep(spice.folder / name, len(CODES), STAGES)


def dc_deck(corner, header_text, title):
    folder = corner.dir
    path = folder / f"{title}_header.spice"
    path.write_text(header_text)
    return "\n".join([f"EMILC dacmm: {title}, the ring's fine DAC at DC", f".include {path}",
                      f".include {corner.netlist}", DC_CIRCUIT.format(bits=bit_sources(CODES)), ".end", ""])


def ring_lsb_pct(corner):
    """One LSB in % of the frequency at each carry in the band nearest 3.2 GHz (nominal, free-running
    ring in its loop loads). Returns (lsb % per carry, band, {fine: Hz}, transients)."""
    with ring_session(corner, corner.dir / "ring", "EMILC dacmm: the nominal ring's LSB near 3.2 GHz",
                      PRIORITY) as spice:
        ring = FreeRing(corner, spice)
        tried = {}
        while (band := lm.band_next(tried, TARGET, BAND_BITS)) is not None:
            tried[band] = ring.measure(band, FINE_MID)
        band = lm.band_result(tried, TARGET, BAND_BITS)
        fine = {FINE_MID: tried[band] if band in tried else ring.measure(band, FINE_MID)}
        fine[0] = ring.measure(band, 0)
        fine[FINES - 1] = ring.measure(band, FINES - 1)
        count = ring.count
    return dacmm.lsb_pct_at(CARRIES, fine[0], fine[FINE_MID], fine[FINES - 1], FINE_MID, FINES - 1), band, fine, count


def main():
    corner = Corner()
    header = corner.header.read_text()
    corner.header = corner.dir / "plain_header.spice"
    corner.header.write_text(plain_header(header))
    lines = []
    # nominal DAC
    with NgspiceSession(corner.dir / "nominal", dc_deck(corner, plain_header(header), "nominal"), PRIORITY) as spice:
        nominal = sweep(spice, "nominal.txt")
    lsb, per_stage = dacmm.nominal_lsb(nominal, CODES, FINE_BITS)
    nominal_steps = dacmm.steps(nominal, CODES, CARRIES) / lsb
    # the ring's LSB in % of the frequency
    lsb_pct, band, fine, count = ring_lsb_pct(corner)
    # mismatch samples, one session
    tables = []
    with NgspiceSession(corner.dir / "samples", dc_deck(corner, mismatch_header(header), "mismatch"), PRIORITY) as spice:
        for seed in SEEDS:
            spice.do(f"setseed {seed}", "mc_source")
            tables.append(sweep(spice, f"sample_{seed:03d}.txt"))
            progress(f"dacmm sample {seed} of {len(SEEDS)} swept")
    tables = np.array(tables)
    ring = dacmm.ring_steps_lsb(tables, CODES, CARRIES, lsb)
    mean, sigma = dacmm.carry_statistics(ring)
    stage_lsb = dacmm.steps(tables, CODES, CARRIES) / lsb        # [sample, stage, carry]
    worst, at = dacmm.worst_carry_pct(ring, CARRIES, lsb_pct)
    worst_lsb, at_lsb = dacmm.worst_carry_m3s(ring, CARRIES)
    nonmono = dacmm.nonmonotonic_samples(ring)
    stage_nonmono = int(np.sum(np.any(stage_lsb < 0, axis=(1, 2))))
    views = corner.views
    lines.append(f"* dacmm at {corner.name} ({views}, ngspice): {len(SEEDS)} mismatch samples (seeds {SEEDS[0]}.."
                 f"{SEEDS[-1]}, the kit's mismatch sections, one session, setseed and mc_source a sample), DC sweep "
                 f"over {len(CODES)} codes")
    lines.append(f"* nominal LSB {lsb * 1e6:.4f} uA (stages " + ", ".join(f"{x * 1e6:.4f}" for x in per_stage)
                 + f"); main-pair current at code 0 {nominal[:, 0].mean() * 1e3:.4f} mA, at 127 {nominal[:, -1].mean() * 1e3:.4f} mA")
    lines.append(f"* ring LSB: band {band} (binary band search at fine {FINE_MID} to {TARGET / 1e9:g} GHz), fine 0 / "
                 f"{FINE_MID} / {FINES - 1}: " + " / ".join(f"{fine[c] / 1e9:.5f}" for c in (0, FINE_MID, FINES - 1))
                 + f" GHz; one LSB at a carry from the parabola through them, {lsb_pct.min():.4f} to "
                 f"{lsb_pct.max():.4f} % ({count} transients, nominal)")
    lines.append("* carry: nominal step, ring step mean and sigma over the samples (LSB; ring = mean of the four "
                 "stages), per-stage sigma, one LSB there, mean + 3 sigma (%)")
    stage_sigma = stage_lsb.std(axis=0, ddof=1)      # [stage, carry]
    for k, c in enumerate(CARRIES):
        lines.append(f"* {c}/{c + 1} ({dacmm.carry_size(c)} bits): nominal {nominal_steps[:, k].mean():.4f}, mean "
                     f"{mean[k]:.4f}, sigma {sigma[k]:.4f}; stages' sigma "
                     + " ".join(f"{stage_sigma[s, k]:.4f}" for s in range(STAGES))
                     + f"; LSB {lsb_pct[k]:.4f} %; mean + 3 sigma {(mean[k] + 3 * sigma[k]) * lsb_pct[k]:.4f} %")
    lines.append(f"* largest mean + 3 sigma at {at}/{at + 1}: {worst:.4f} %; in LSB at {at_lsb}/{at_lsb + 1}: {worst_lsb:.4f}; "
                 f"samples with a negative step of one "
                 f"stage at a carry: {stage_nonmono} (the ring's mean steps are the figure)")
    print("\n".join(lines))
    print(f"carry_step_m3s_pct = {worst:.4f}")
    print(f"nonmonotonic_samples = {nonmono}")


if __name__ == "__main__":
    bench_main("dacmm", main)
