"""Bench kick: the injected ring's phase kick when its fine code steps across a carry.

At the corner that signoff hands over (SIGNOFF_HEADER, SIGNOFF_NETLIST), on transistors
(schematic):
1. the free-running ring (benchlib.ring_frequencies, the ring in its loop loads) at the first
   code of each step sequence, one ngspice session for all of them: the reference period of
   that sequence is N ring periods of it, so that the ring locks at its code;
2. for each sequence, the pulse generator, injector and ring deck with injection on
   (benchlib.INJECTED_RING_CIRCUIT: bandgap bias, the ring's loop loads), the reference through
   50 ohm with 50 ps edges as the model bench's kappa run has it; the ring starts on the first
   reference edge and locks for PRE periods, then the fine code steps to each next code of the
   sequence and is held HOLD periods. The fine bits come from bench PWL sources with 50 ps edges
   (about what the logic's flip-flops give) through 1 kohm (about a small flop's output
   resistance), all bits of a step at once, STEP_AFTER after a reference edge;
3. per reference period the ring's phase against the reference (loopfit.cycle_phases), and per
   step its settled shift and its kick (meas/kick.py): the largest excursion of the phase beyond
   its settled shift, or the other way first, in ring UI.
It prints code_kick_ui (the largest kick of all steps) and, as comment lines, each step's codes,
settled shift and kick. Every run is in the pool's "long" class (benchlib.ngspice_slot); the
sequences' runs go side by side. code_kick() serves other benches too.
"""

import datetime
from benchlib import BenchPool  # side jobs: one that fails ends the bench at once
from pathlib import Path

import importlib.util

from benchlib import (BAND_BITS, FINE_BITS, INJECTED_RING_CIRCUIT, ROOT, BenchError, Corner, bench_main, clock_pwl,
                      meas, ring_frequencies, run_ngspice_klu)
import loopfit  # noqa: E402  (meas/ is on the path through benchlib)

# meas/kick.py by its path: this script's own name is kick too
_spec = importlib.util.spec_from_file_location("kick_meas", ROOT / "meas" / "kick.py")
kickmeas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kickmeas)

N = 16
EDGE = 50e-12          # the reference's and the code bits' 0-100 % edges
FIRST = 1e-9           # the first reference edge (the injection starts the ring)
# PRE: reference periods from the ring's start to the first step; HOLD: periods each code is
# held; both per corner. At tt on the drawn ring (local-domain DAC, extracted; this bench at tt,
# 2026-12-21, PRE 16, HOLD 8) the lock from the start moved at most 0.002 UI a period from its
# 8th phase on at fine 64 and 56, and after every step of 64/63 and 56/55 the phase moved at most
# 0.004 UI a period from its 4th period on (the slowest, 63 -> 64 with its 0.0816 UI kick, moved
# 0.034 0.029 0.013 0.004 0.001): PRE 12 leaves four periods to spare, HOLD 7 puts the 3-period
# window where the moves were 0.004 and less. Fast as tt (the ring's header records it settled
# with PRE 16 and HOLD 8, schematic).
# At slow the injected ring pulls in by only 0.82 to 0.87 of its error a period (the model
# bench's kick run at slow on the landed DAC, docs/failures/model-kick-settling.md): from a start
# error of 0.5 UI, 0.5 x 0.15 x 0.85^k is under 0.01 UI a period from k = 13 on, so PRE 16;
# after a step plus its kick (about 0.16 UI), from k = 6 on, so HOLD 9 (with the window).
# Slow on the drawn ring (extracted, 2026-12-21, PRE 16, HOLD 9): every step settled, the lock
# within 0.002 UI a period from its 10th phase; runs of 788 to 813 s, 41.1 CPU minutes in all.
PRE_BY_CORNER = {"tt": 12, "fast": 12, "slow": 16}
HOLD_BY_CORNER = {"tt": 7, "fast": 7, "slow": 9}
PRE, HOLD = 16, 8      # for a corner not listed: the earlier lengths
STEP_AFTER = 1.25e-9   # a step's edges start this long after a reference edge (a quarter period)
WINDOW = 3             # periods that give a settled phase
SETTLE_UI = 0.01       # at most this phase move a period in a settled window
TRAN_STEP = 5e-12      # 62 steps a ring cycle at 3.2 GHz, as the model bench's kappa run
BIT_R = "1k"
PRIORITY = "long"
# The steps, per corner: the carries that the temperature ramp (0 to 105 C, tracking at a fixed
# band) crosses on the drawn ring, and 63 <-> 64 at each corner, each in both directions: a
# sequence locks at its first code, steps one code across the carry and back. tt band 6, fine 72
# down to 53 (64/63, 56/55); fast band 4, fine 82 down to 55 (80/79, 64/63, 56/55); slow band 7,
# fine 95 down to 84 (92/91, 88/87). One code either side of a carry is a small phase shift
# (about 0.07 UI a code at tt), so a locked ring stays locked through it.
BANDS = {"tt": 6, "slow": 7, "fast": 4}
SEQUENCES = {
    "tt": ((64, 63, 64), (56, 55, 56)),
    "fast": ((80, 79, 80), (64, 63, 64), (56, 55, 56)),
    "slow": ((92, 91, 92), (88, 87, 88), (64, 63, 64)),
}


def bit_sources(codes, step_times, vdd):
    """PWL sources vfj (nodes fjs -> fj through BIT_R) holding the fine code codes[0], then
    codes[k] from step_times[k-1] on, each change a linear edge of EDGE."""
    lines = []
    for bit in range(FINE_BITS):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]:g}"]
        for t, a, b in zip(step_times, level, level[1:]):
            if a != b:
                points += [f"{t:.6e} {a:g}", f"{t + EDGE:.6e} {b:g}"]
        lines.append(f"vfb{bit} fb{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rfb{bit} fb{bit} f{bit} {BIT_R}")
    return "\n".join(lines)


def sequence_run(corner, folder, band, codes, f_ring, pre=PRE, hold=HOLD):
    """One sequence's transient (pre periods to the first step, hold periods a code); returns its
    steps' figures."""
    t_ref = N / f_ring
    t_ring = 1 / f_ring
    edges = 1 + pre + hold * (len(codes) - 1)
    rises = [FIRST + k * t_ref for k in range(edges)]
    # step k (k = 1..) comes STEP_AFTER after reference edge pre + (k - 1) hold
    step_times = [rises[pre + hold * k] + STEP_AFTER for k in range(len(codes) - 1)]
    t_stop = rises[-1] + 0.2e-9
    vdd = corner.vdd
    band_lines = "\n".join(f"vc{bit} c{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(BAND_BITS))
    body = (INJECTED_RING_CIRCUIT + band_lines + "\n" + bit_sources(codes, step_times, vdd) + "\n"
            + clock_pwl("vref", "refs", "0", rises, f"{vdd:g}", t_ref, EDGE) + "\nrref refs ref 50\n"
            + f""".control
set wr_singlescale
set wr_vecnames
tran {TRAN_STEP:g} {t_stop:.6e}
let ringd = v(op) - v(on)
linearize v(ref) ringd
wrdata kick.txt v(ref) ringd
.endc
""")
    title = f"EMILC code kick: injected ring, band {band}, fine " + " -> ".join(str(c) for c in codes)
    # on KLU; where its operating point fails, the same deck again on the sparse solver (noted)
    run_ngspice_klu(folder, corner.deck(title, body), priority=PRIORITY)
    data = meas.read_wrdata(Path(folder) / "kick.txt")
    refs = meas.crossings(data["time"], data["v(ref)"], vdd / 2)
    ring = meas.crossings(data["time"], data["ringd"], 0.0)
    if refs.size != len(rises):
        raise meas.MeasureError(f"{refs.size} reference edges found, {len(rises)} sent")
    # the first edge starts the ring: phases from the second edge on
    refs = refs[1:]
    phases = loopfit.cycle_phases(refs, ring, t_ring)
    # kept beside the run, so that a run whose figures cannot be made still shows its phases
    (Path(folder) / "phases.txt").write_text(" ".join(f"{p:+.4f}" for p in phases) + "\n")
    steps = kickmeas.index_after(refs, step_times)
    kicks = kickmeas.step_kicks(phases, steps, window=WINDOW, settle_ui=SETTLE_UI)
    for k, item in enumerate(kicks):
        item["from"], item["to"] = codes[k], codes[k + 1]
    return {"codes": codes, "f_ring": f_ring, "phases": phases, "kicks": kicks}


def code_kick(corner, folder, band, fine_steps, pre=None, hold=None):
    """The code-kick figures of the injected ring at one band, for any bench.

    corner: a benchlib.Corner (its header and netlist: the views it names); folder: a run folder
    (created; free/ and seqK/ go under it); band: the band code 0..7, held; fine_steps: a list of
    fine-code sequences, each locked at its first code (the reference is N periods of the free
    ring at that code) for pre reference periods and then stepped through the others, hold
    periods a code (pre and hold: the corner's PRE_BY_CORNER and HOLD_BY_CORNER where not given).

    Returns a dict:
      code_kick_ui  the largest kick of every step (UI, >= 0);
      kicks         one dict a step, in order: from, to (fine codes), carry_bits (how many bits
                    change), direction (+1 up, -1 down), shift_ui (settled phase shift, signed),
                    overshoot_ui, wrong_way_ui, kick_ui (the larger of those two, >= 0) and
                    signed_kick_ui (the kick as a signed phase: the shift's sign for an
                    overshoot, the other sign for a wrong-way move), index (its first period);
      runs          one dict a sequence: codes, f_ring (Hz, free-running at its first code),
                    phases (UI, one a reference period);
      band          the band.
    Raises BenchError on a bad sequence, and MeasureError where a run gives no figure (a phase
    not settled in its window, a missing reference edge)."""
    folder = Path(folder)
    sequences = [tuple(int(c) for c in seq) for seq in fine_steps]
    if not sequences or any(len(seq) < 2 for seq in sequences):
        raise BenchError("each fine-step sequence needs a code to lock at and at least one step")
    if any(not 0 <= c < (1 << FINE_BITS) for seq in sequences for c in seq):
        raise BenchError(f"a fine code of {sequences} is outside 0..{(1 << FINE_BITS) - 1}")
    if any(a == b for seq in sequences for a, b in zip(seq, seq[1:])):
        raise BenchError(f"a step of {sequences} does not change the code")
    pre = PRE_BY_CORNER.get(corner.name, PRE) if pre is None else pre
    hold = HOLD_BY_CORNER.get(corner.name, HOLD) if hold is None else hold
    if not (isinstance(pre, int) and isinstance(hold, int) and pre > WINDOW and hold > WINDOW):
        raise BenchError(f"no PRE and HOLD of more than {WINDOW} periods for corner {corner.name}: {pre!r}, {hold!r}")
    firsts = sorted({(band, seq[0]) for seq in sequences})
    free = ring_frequencies(corner, folder / "free", firsts, priority=PRIORITY)
    with BenchPool(len(sequences)) as pool:
        futures = [pool.submit(sequence_run, corner, folder / f"seq{k}", band, seq, free[(band, seq[0])], pre, hold)
                   for k, seq in enumerate(sequences)]
    runs = [future.result() for future in futures]
    kicks = [item for run in runs for item in run["kicks"]]
    for item in kicks:
        item["carry_bits"] = kickmeas.carry_bits(item["from"], item["to"], FINE_BITS)
        item["direction"] = 1 if item["to"] > item["from"] else -1
        item["signed_kick_ui"] = kickmeas.signed_kick_ui(item)
    return {"code_kick_ui": kickmeas.code_kick_ui(kicks), "kicks": kicks, "runs": runs, "band": band,
            "pre": pre, "hold": hold}


def main():
    corner = Corner()
    if corner.name not in BANDS or corner.name not in SEQUENCES:
        raise BenchError(f"no band and steps listed for corner {corner.name}")
    band = BANDS[corner.name]
    result = code_kick(corner, corner.dir / "kick", band, SEQUENCES[corner.name])
    print(f"* run: bench kick under signoff at corner {corner.name}, {datetime.date.today().isoformat()} ({corner.views}); "
          f"{result['pre']} reference periods to the first step, {result['hold']} a code")
    for run in result["runs"]:
        print(f"* band {band} fine {run['codes'][0]}: free-running {run['f_ring'] / 1e9:.5f} GHz, reference "
              f"{run['f_ring'] / N / 1e6:.4f} MHz; phase per period (UI) "
              + " ".join(f"{p:+.3f}" for p in run["phases"]))
    for item in result["kicks"]:
        print(f"* step fine {item['from']} -> {item['to']} ({item['carry_bits']} bits, "
              f"{'up' if item['direction'] > 0 else 'down'}): settled shift {item['shift_ui']:+.4f} UI, "
              f"overshoot {item['overshoot_ui']:+.4f} UI, wrong way {item['wrong_way_ui']:+.4f} UI, "
              f"kick {item['kick_ui']:.4f} UI (signed {item['signed_kick_ui']:+.4f})")
    print(f"code_kick_ui = {result['code_kick_ui']:.5f}")


if __name__ == "__main__":
    bench_main("kick", main)
