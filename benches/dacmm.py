"""Bench dacmm: the fine DAC's current steps at its major carries over fixed-seed mismatch
samples of the ring, at DC, and the ring's own LSB near 3.2 GHz to give them in % of the frequency.

Circuit (DC): the fine DAC and its bias alone, a deck the bench cuts from the text of the ring's
subcircuit in analog/ring.sp (dac_subckt; so a fault's patch or an edit of the ring flows through):
every device of the ring but the HBTs, the stage loads, the band bank and the band decoder, i.e.
every device joined to the tail nodes tm1..tm4, tl1..tl4 through nodes other than the supplies:
the reference mref, the tails' mirrors, the steering pairs, the unit sinks, their reference gd and
its bias, the bit drivers with their local rail vdl and their line and pin loads. Each tail node is
held by a voltage source at the whole nominal ring's operating voltage (one op of the schematic
ring, corner's plain header, 50 uA into ib, band 0, fine FINE_MID, in this bench: tail_voltages);
a main tail's source current is the readout: what the stage's main pair carries at DC, the tail's
fixed units and the DAC units that the code steers there. The held voltage hardly matters: every
tail 0.1 V off moves the nominal LSB by 0.02 % and no carry's step by 1e-5 LSB (by hand, tt,
schematic, 2026-12-21: the failure note). The reference gets 50 uA from vddh by a
bench current source (the bandgap's mirror output), and seven bench sources set the fine code.
At DC an extraction adds only capacitance (the project extracts capacitance only),
so the schematic's devices give the extracted ring's DC currents: the DC part runs on the
schematic whatever signoff hands over; the LSB in % below runs on the netlist signoff hands over
(the extraction where the ring is drawn). The whole ring's DC point took 40 to 51 CPU seconds a
mismatch sample (the HBTs' balanced point and self-heating nodes); this deck takes 1.2 (`signoff
sim signoff/emilc.toml dacmm --corner tt --schematic`, 2026-12-21: 120 CPU s for the 100 samples,
3.4 CPU minutes for the bench; docs/failures/dacmm-dc-cost.md). The two agree sample by sample where their mismatch draws are
the same: with the dropped devices parked on vss in their places (dac_subckt(park=True); the kit
draws each device's mismatch in netlist order, so dropping devices gives the kept ones other
draws, other but equally valid samples), 32 samples' carry steps matched the whole ring's within
0.0005 LSB (the failure note gives the run).
The code index runs over the measured codes (both sides of every carry of 3 bits or more, 7/8 ...
119/120, and the ends 0 and 127), and between two measured codes the bits that change flip one at a
time, each in its own eighth of the interval (a B source's pwl of the index), so that a DC sweep at
1/8 a point reaches every code from the last solution through single-bit steps (the whole ring
needed that: docs/failures/dacmm-dc-cost.md); the DAC's deck sweeps at INDEX_STEP = 1, one point
a code, which gave the same currents. Only the points at whole indices are read.
Mismatch: one ngspice session (pipe mode) holds the deck with the corner's header turned into the
kit's mismatch sections (mos_*_mismatch, res_*_mismatch, cap_*_mismatch, hbt_*_mismatch); for each
sample, `setseed SEED` and `mc_source` load the circuit again and draw every agauss of the kit's
devices anew, then the sweep runs. Seeds are fixed: SEEDS. A nominal session (the corner's own
header, no mismatch) runs the same sweep once on the same deck and gives one nominal LSB,
(I(127) - I(0)) / 127, the mean of the four stages.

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

from benchlib import (BAND_BITS, FINE_BITS, FINE_MID, FINES, ROOT, BenchError, BenchPool, Corner, FreeRing,
                      NgspiceSession, bench_main, code_sources, progress, ring_session)
import emilc_meas as meas  # noqa: E402
import dacmm_meas as dacmm  # noqa: E402 (meas/ is on the path once benchlib is imported)
import lockmatch as lm  # noqa: E402

TARGET = 3.2e9
SEEDS = list(range(1, 101))     # one sample a seed
# one sweep point a measured code: with the tails held, the deck finds each code from the last one
# with every changed bit flipped at once (100 samples at tt, 2026-12-21: the same currents within
# 0.0006 uA as at 0.125, the single-flip walk that the whole ring needed, in 116 against 320 CPU s)
INDEX_STEP = 1.0
# The sessions: the tails' op, then the nominal DAC (in the main thread) and the samples side by
# side; the ring's LSB beside all three from the start. All in the pool's "long" class
# (benchlib.ngspice_slot): a short chain, which in the "normal" class, its runs one after another,
# came last in the CI run of 590ff5f (2026-12-22), the sign-off's spec check ending on it with at
# most 3 of 8 slots busy.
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
    so that a sweep at 1/8 a point flips one bit a point and no bit ever sits between levels (a pwl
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


# ---- the DC deck: the fine DAC and its bias alone, cut from the ring's subcircuit text -----------

RING_SP = ROOT / "analog" / "ring.sp"
SUPPLIES = ("vddh", "vss", "0")
# nodes a kit device has, by model (the kit's subcircuits); a model not listed raises
KIT_NODES = {"npn13g2": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
             "rppd": 3, "rsil": 3, "cap_cmim": 2}
TAILS = [f"tm{k}" for k in range(1, STAGES + 1)] + [f"tl{k}" for k in range(1, STAGES + 1)]
DAC_PORTS = ["vddh", "vss", "ib"] + [f"f{j}" for j in range(FINE_BITS)]


def subckt_lines(text, name="ring"):
    """The ports and the body lines of subcircuit `name` in a netlist's text (continuation lines
    joined, comments and blank lines left out). No such subcircuit, or no .ends, raises."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    head = None
    for i, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            head = i
            break
    if head is None:
        raise BenchError(f"no .subckt {name} in the ring's netlist")
    ports = [w for w in joined[head].split()[2:] if "=" not in w]
    body = []
    for line in joined[head + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, body
        if words and not line.lstrip().startswith("*"):
            body.append(line.strip())
    raise BenchError(f".subckt {name} has no .ends")


def instance(line):
    """(name, nodes, model) of a kit device's instance line 'xNAME n1 .. nk MODEL key=value ...'.
    A line that is no x instance, a model not in KIT_NODES or the wrong number of nodes raises."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise BenchError(f"the ring holds a line the DAC deck does not read: {line!r}")
    plain = [w for w in words[1:] if "=" not in w]
    if not plain or "=" in " ".join(words[1:len(plain) + 1]):
        raise BenchError(f"garbled instance line in the ring: {line!r}")
    model = plain[-1]
    count = KIT_NODES.get(model.lower())
    if count is None:
        raise BenchError(f"{words[0]}: model {model!r} is no kit device the DAC deck knows")
    if len(plain) - 1 != count:
        raise BenchError(f"{words[0]}: {len(plain) - 1} nodes, a {model} has {count}: {line!r}")
    return words[0], [n.lower() for n in plain[:-1]], model


def _check_dac(kept):
    """Each stage's tails and DAC complete among the kept devices: tmk and tlk each fed by a mirror
    on ib, directly (drain on the tail node, gate ib) or through a cascode (a device with its drain
    on the tail node whose source is the drain of a mirror on ib), and for every bit j a steering pair (tmk / tlk) of m = 2^j on one node that a sink of
    m = 2^j on gd pulls down. Anything missing raises."""
    def mult(line):
        found = re.search(r"(?i)\bm\s*=\s*(\d+)", line)
        return int(found.group(1)) if found else 1
    devices = [(instance(line), line) for line in kept]
    for k in range(1, STAGES + 1):
        tm, tl = f"tm{k}", f"tl{k}"
        mirrors = {nodes[0] for (_, nodes, _), _ in devices if nodes[1] == "ib"}
        for tail in (tm, tl):
            direct = tail in mirrors
            cascoded = any(nodes[0] == tail and nodes[2] in mirrors - set(SUPPLIES) - {"ib"}
                           for (_, nodes, _), _ in devices)
            if not (direct or cascoded):
                raise BenchError(f"no tail mirror on ib drives {tail}")
        for j in range(FINE_BITS):
            want = 1 << j
            sides = {}
            for (_, nodes, _), line in devices:
                if nodes[0] in (tm, tl) and nodes[1] == (f"f{j}p" if nodes[0] == tm else f"f{j}n") and mult(line) == want:
                    sides.setdefault(nodes[2], set()).add(nodes[0])
            common = [u for u, seen in sides.items() if seen == {tm, tl}]
            if len(common) != 1:
                raise BenchError(f"stage {k}, bit {j}: no steering pair of m={want} to {tm} and {tl}")
            sink = [1 for (_, nodes, _), line in devices if nodes[0] == common[0] and nodes[1] == "gd" and mult(line) == want]
            if len(sink) != 1:
                raise BenchError(f"stage {k}, bit {j}: no unit sink of m={want} on gd under node {common[0]}")


def dac_subckt(text, name="ring", new="ring_dac", park=False):
    """The fine DAC and its bias alone, as subcircuit `new`, from the text of the ring's subcircuit:
    every device of the ring except the HBTs (npn13G2) and whatever hangs on them outside the
    tails, i.e. every device connected to the tail nodes tm1..tm4, tl1..tl4 through nodes other
    than the supplies (vddh, vss): the tail mirrors, the steering pairs, the unit sinks, the DAC's
    reference and its bias, the bit drivers with their local rail and loads, the reference mref.
    Dropped: the HBTs, the stage loads and band bank (on the HBTs' collectors and bases) and the
    band decoder (which drives only the band switches). Ports: vddh vss ib f0..f6 (the ring's own)
    and tm1..tm4 tl1..tl4 (the tails, the ring's internal nodes, held by the deck). Kept lines are
    the ring's own, word for word, in their order, as are its .param lines.
    park=True keeps every dropped device in its place with all its nodes on vss (no current, and
    the same mismatch draws in the same order as the whole ring's, for a sample-by-sample
    comparison). Returns (text, kept names, dropped names). A missing tail, an HBT on another
    emitter node, a kept device on an HBT's collector or base, an incomplete DAC, or a garbled
    line raises BenchError."""
    ports, body = subckt_lines(text, name)
    lowered = [p.lower() for p in ports]
    missing = [p for p in DAC_PORTS if p not in lowered]
    if missing:
        raise BenchError(f".subckt {name} has no port {', '.join(missing)}")
    devices, params = [], []
    for line in body:
        if line.lower().startswith(".param"):
            params.append(line)
        elif line.startswith("."):
            raise BenchError(f"the ring holds a line the DAC deck does not read: {line!r}")
        else:
            devices.append((instance(line), line))
    hbts = [(n, nodes) for (n, nodes, model), _ in devices if model.lower() == "npn13g2"]
    emitters = {}
    for n, nodes in hbts:
        emitters.setdefault(nodes[2], []).append(n)
    for tail in TAILS:
        if len(emitters.get(tail, [])) != 2:
            raise BenchError(f"tail {tail} is the emitter node of {len(emitters.get(tail, []))} HBTs, not 2")
    strange = sorted(set(emitters) - set(TAILS))
    if strange:
        raise BenchError(f"HBT emitters on nodes other than the tails: {', '.join(strange)}")
    hbt_nodes = {x for _, nodes in hbts for x in (nodes[0], nodes[1])} - set(SUPPLIES)
    others = [(n, nodes, line) for (n, nodes, model), line in devices if model.lower() != "npn13g2"]
    reached, grow = set(TAILS), True
    keep = set()
    while grow:
        grow = False
        for n, nodes, _ in others:
            if n not in keep and any(x in reached for x in nodes):
                keep.add(n)
                new_nodes = {x for x in nodes if x not in SUPPLIES} - reached
                if new_nodes:
                    reached |= new_nodes
                    grow = True
    touching = sorted(n for n, nodes, _ in others if n in keep and set(nodes) & hbt_nodes)
    if touching:
        raise BenchError(f"kept devices touch an HBT's collector or base: {', '.join(touching)}")
    kept_lines, lines, dropped = [], [], []
    for (n, nodes, model), line in devices:
        if n in keep:
            kept_lines.append(line)
            lines.append(line)
        else:
            dropped.append(n)
            if park:
                words = line.split()
                lines.append(" ".join([words[0]] + ["vss"] * len(nodes) + words[len(nodes) + 1:]))
    _check_dac(kept_lines)
    head = f".subckt {new} " + " ".join(DAC_PORTS + TAILS)
    out = "\n".join([head] + params + lines + [f".ends {new}", ""])
    return out, [n for (n, _, _), _ in devices if n in keep], dropped


DC_CIRCUIT = """
vh vddh 0 {{vddh}}
vl vdd 0 {{vdd}}
* the reference: 50 uA from vddh (the bandgap's mirror output)
iib vddh ib 50u
xdac vddh 0 ib f0 f1 f2 f3 f4 f5 f6 tm1 tm2 tm3 tm4 tl1 tl2 tl3 tl4 ring_dac
* the tails held at the nominal ring's operating voltages: the main ones' currents are the readout
{tails}
* the code index and the fine bits that follow it
vidx idx 0 0
{bits}
.nodeset v(ib)=0.76
.options itl2=200
"""

OP_CIRCUIT = """
vh vddh 0 {vddh}
vl vdd 0 {vdd}
iib vddh ib 50u
xring vddh 0 ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring
""" + code_sources(0, FINE_MID) + """
* a start value for the reference node (its diode at 0 V sent the HBTs' self-heating node to NaN in
* the first Newton steps)
.nodeset v(ib)=0.76
"""


def tail_voltages(corner, header_text, ring_text, folder):
    """The tails' voltages {node: V} of the whole nominal ring (the schematic's subcircuit text, no
    mismatch) at band 0, fine FINE_MID, one op."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "ring.spice").write_text(ring_text)
    deck = "\n".join(["EMILC dacmm: the nominal ring's tail voltages", f".include {folder / 'header.spice'}",
                      f".include {folder / 'ring.spice'}", OP_CIRCUIT, ".end", ""])
    with NgspiceSession(folder, deck, PRIORITY) as spice:
        printed = spice.do("op", "print " + " ".join(f"v(xring.{t})" for t in TAILS), "destroy all")
    out = {}
    for t in TAILS:
        found = re.search(rf"(?im)^\s*v\(xring\.{t}\)\s*=\s*(\S+)", printed)
        if not found:
            raise BenchError(f"{folder}: the op printed no v(xring.{t})")
        out[t] = float(found.group(1))
    if not all(0.3 < v < corner.vddh for v in out.values()):
        raise BenchError(f"tail voltages out of reason: {out}")
    return out


def tail_sources(volts):
    return "\n".join(f"v{t} {t} 0 {volts[t]:.6f}" for t in TAILS)


def sweep(spice, name):
    """One DC sweep over the index on the loaded circuit; returns [stage, code index] (A): each
    stage's main-tail current, the current that its held source gives the node tmk."""
    lets = [f"let im{k} = -i(vtm{k})" for k in range(1, STAGES + 1)]
    spice.do(f"dc vidx 0 {len(CODES) - 1} {INDEX_STEP:g}", *lets,
             f"wrdata {name} " + " ".join(f"im{k}" for k in range(1, STAGES + 1)), "destroy all")
    return dacmm.read_sweep(spice.folder / name, len(CODES), STAGES)


def dc_deck(folder, header_text, dac_text, volts, title):
    path = folder / f"{title}_header.spice"
    path.write_text(header_text)
    cells = folder / "dac.spice"
    cells.write_text(dac_text)
    return "\n".join([f"EMILC dacmm: {title}, the ring's fine DAC at DC", f".include {path}",
                      f".include {cells}", DC_CIRCUIT.format(bits=bit_sources(CODES), tails=tail_sources(volts)),
                      ".end", ""])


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


def sample_tables(folder, deck):
    """[sample, stage, code index] of the mismatch session: one sweep a seed of SEEDS."""
    tables = []
    with NgspiceSession(folder, deck, PRIORITY) as spice:
        for seed in SEEDS:
            spice.do(f"setseed {seed}", "mc_source")
            tables.append(sweep(spice, f"sample_{seed:03d}.txt"))
            progress(f"dacmm sample {seed} of {len(SEEDS)} swept")
    return np.array(tables)


def main():
    corner = Corner()
    header = corner.header.read_text()
    corner.header = corner.dir / "plain_header.spice"
    corner.header.write_text(plain_header(header))
    lines = []
    ring_text = RING_SP.read_text()
    dac_text, kept, dropped = dac_subckt(ring_text)
    with BenchPool(2) as side:
        # the ring's LSB in % of the frequency: needs nothing of the DC runs
        ring_job = side.submit(ring_lsb_pct, corner)
        # the tails' voltages: the whole nominal ring's op (schematic subcircuit)
        volts = tail_voltages(corner, plain_header(header), ring_text, corner.dir / "tails")
        # both DC decks written before either session starts (they share dac.spice)
        nominal_deck = dc_deck(corner.dir, plain_header(header), dac_text, volts, "nominal")
        samples_deck = dc_deck(corner.dir, mismatch_header(header), dac_text, volts, "mismatch")
        # mismatch samples, one session, beside the nominal DAC's
        samples_job = side.submit(sample_tables, corner.dir / "samples", samples_deck)
        with NgspiceSession(corner.dir / "nominal", nominal_deck, PRIORITY) as spice:
            nominal = sweep(spice, "nominal.txt")
        lsb_pct, band, fine, count = ring_job.result()
        tables = samples_job.result()
    lsb, per_stage = dacmm.nominal_lsb(nominal, CODES, FINE_BITS)
    nominal_steps = dacmm.steps(nominal, CODES, CARRIES) / lsb
    ring = dacmm.ring_steps_lsb(tables, CODES, CARRIES, lsb)
    mean, sigma = dacmm.carry_statistics(ring)
    stage_lsb = dacmm.steps(tables, CODES, CARRIES) / lsb        # [sample, stage, carry]
    worst, at = dacmm.worst_carry_pct(ring, CARRIES, lsb_pct)
    worst_lsb, at_lsb = dacmm.worst_carry_m3s(ring, CARRIES)
    nonmono = dacmm.nonmonotonic_samples(ring)
    stage_nonmono = int(np.sum(np.any(stage_lsb < 0, axis=(1, 2))))
    views = corner.views
    lines.append(f"* DC deck: the fine DAC and its bias cut from {RING_SP.relative_to(ROOT)} (schematic devices; "
                 f"{len(kept)} kept, {len(dropped)} dropped: HBTs, stage loads, band bank and decoder), tails held at "
                 "the nominal ring's op at band 0 fine " + str(FINE_MID) + ": "
                 + " ".join(f"{t} {volts[t]:.4f}" for t in TAILS) + " V")
    lines.append(f"* dacmm at {corner.name} (LSB in %: {views}; DC: schematic, ngspice): {len(SEEDS)} mismatch samples (seeds {SEEDS[0]}.."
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
