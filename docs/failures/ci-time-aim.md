# CI: the specification's 30-minute aim is not reached on this 8-core machine (the project's 95 minutes is, since 2026-12-22)

**What failed.** The whole `.ci/run` is to take at most 45 minutes on 8 cores with every bench of
the configuration and its faults. The CI rehearsal of c98431d took 115 minutes, the landing CI of
83405ca 99 minutes (5948 s, one fault fewer), and the rehearsal of a7bdfe3 97 minutes (5838 s:
spec check 4494 s, fault runs 1207 s), all three faults in.

**Cause.** Two bounds, both measured here (schematic, ngspice 45, 2026-12-19):
- The loop bench's chain at a corner is three ngspice runs that follow each other: the preset
  search, the probe and the whole run. At tt, with other runs on the machine, they took 184 s,
  633 s and 1907 s: 45 minutes (`signoff sim signoff/emilc.toml loop --corner tt`); in the
  rehearsal of a7bdfe3 163 s, 629 s and 1897 s at tt, and the fast corner's chain ended after
  55 minutes. The whole run is 186 ns of the whole top level at a 5 ps step: the lock row judges
  the last 20 reference periods after the start error and the phase step have settled. The sign-off's fault runs start
  only after its spec check, and the model-row fault's model bench needs some 12 minutes of its
  own (its kappa run alone is 141 ns of the injected ring), so the CI cannot end before about
  45 + 12 + 2 (tests) = 59 minutes, whatever else runs.
- The benches' ngspice runs add up to some 540 CPU-minutes with the machine busy (README, CI
  time: the rehearsal of a7bdfe3), 68 minutes of the 8 slots at the least, and 8 runs at once
  each run about 1.5 times slower than one alone (the ring deck: 14.6 s alone, 21.8 s with 2, 4 or
  8 copies side by side), so the machine gives about 5.4 runs' worth of one run alone.
Per step, a free-running ring deck (2880 circuit equations: the ring's 296 devices, the bandgap,
the idle injector and the first divider) spends 11.0 of its 14.0 s in loading the devices'
models (ngspice `acct`), so neither KLU (7 % faster on that deck) nor the solver helps much; a
10 ps largest step halves the iterations but moves the frequency by -0.17 %, most of a fine LSB,
so the step stays 5 ps.

**What was done.** A first-come pool with run classes (the loop's chain first, then the runs of
the benches whose runs follow one another, then the independent samples), the ring runs read over
one window sized by the slowest code, the preset band search by bisection, the model built beside
the block runs (a65cb00, a7bdfe3); the loop bench registers its chain only while it runs
(7d49a4f). The spec check went from 5391 s (c98431d) to 4494 s with the same benches and faults;
the benches' CPU minutes hardly moved (535 and 539), so the gain is in how the runs are packed.
A first try with only the kappa runs ahead of the rest (9098fdb) left the model benches' code
tables waiting behind some 150 sample runs for more than 27 minutes; that rehearsal was stopped.
Results that benches share, or a run cache, would save at least the loop bench's repeat of the
model bench's block measurements (the model bench took 63 CPU-minutes), but the specification
rules them out (`ci-shared-bench-results.md`).

**Not fixed.** Reaching 45 minutes needs a faster machine or fewer simulated nanoseconds than the
rows ask for: the 20 judged periods of the whole loop at three corners, the block runs that the
loop bench repeats, 10 mismatch samples at three corners for match and spine.

**2026-12-20: the aim of 80 minutes, not met either.** The CI rehearsal of 781524b took 104
minutes (6246 s: spec check 4676 s, fault runs 1379 s), on a machine it shared from about its
40th minute with some 170 CPU minutes of bench reruns. Cut since a7bdfe3: the loop bench's probe
run (its start is aimed from the curve run's lock phase), the pool's polling (waiters block on file
locks), the loop bench's block side down to the code table and the curve run. Added: the
phase-transfer curve run in the model and loop benches (about 45 reference periods of the pulse
generator, injector and ring, in place of the 28 of the kappa run), the safe-area saves of the
whole run (no measurable cost: 142.2 against 145.5 CPU seconds on a 12 ns slice), the new
injector's and the dividers' few devices. Left out of the sign-off for time: the model's
frequency-step comparison (two more sessions of the curve's deck, some 22 CPU minutes a corner)
and the code-kick bench (some 30 CPU minutes a corner). The bound is the same as before: some 560
CPU minutes of benches on 8 slots, then the fault phase's model bench (about 20 minutes).

**2026-12-20, later: 60 minutes, the 80-minute aim met.** The landing CI of f4bb9a9 took 92.5
minutes (5550 s, fault runs 1119 s). Then every bench's ring decks went to ngspice's KLU solver,
with a rerun of the whole session on the sparse solver wherever KLU finds no operating point
(benchlib.klu_session, run_ngspice_klu; measured side by side on the same decks: match 24 %,
tune 32 %, lockrange about 20 %, spine 9 to 17 % less CPU; the jitter bench's decks gained under
10 % and stay on the sparse solver). The CI rehearsal of f78a8ef, with the frequency-step
comparison added to the sign-off and the curve run's small lag-side step at every corner, took
60.3 minutes (3620 s; the fault runs 820 s), SIGNOFF OPEN; its benches' ngspice runs added up
to some 340 CPU minutes (match 57, spine 37, loop 110, model 76, lockrange 22, jitter 20, tune 17).
The 45-minute aim stays out of reach for the reasons above: the loop bench's chain (35 to 39
CPU minutes a corner in that run) and the fault phase's model bench after the spec check.
The rehearsal of 2fb326b (the injection pulse back to its earlier width; otherwise the same
benches) took 54.8 minutes (3290 s: spec check 2559 s, fault runs 616 s), SIGNOFF OPEN, its first
9 minutes beside the fault runs of the rehearsal of f78a8ef.

**With the drawn blocks (2026-12-20).** The CI rehearsal of f4af145, the first with the ring and
injector simulated extracted and their own analog configurations run side by side, took 85.2
minutes (5112 s: spec check 3807 s, fault runs 1129 s; SIGNOFF OPEN), inside the 95-minute aim
of that step: the extracted netlists raised the benches' ngspice CPU from about 320 to 435
minutes (README, CI time), the loop bench's chain to some 45 CPU minutes a corner.

**2026-12-20, with the flow: the 105-minute aim met.** The CI rehearsal of 3e4ef7a, the first
with the controller's OpenROAD flow in the sign-off, took 87.9 minutes (5273 s: spec check
4050 s, fault runs 1053 s). The flow takes two slots of the ngspice pool for its two threads: it
waited 14 minutes for them and ran 12, inside the loop bench's chains, which ended 34 to 40
minutes into the spec check. The spec check then ended on the match samples, the pool's last
class: one at slow waited 54 minutes for a slot and ran twice (KLU found no operating point, the
sparse solver's rerun took 10 minutes). Some 455 CPU minutes of ngspice and flow runs remain,
57 minutes of the 8 slots at the least; the 30-minute aim stays out of reach on this machine for
the reasons above.

**2026-12-21: the aim of 95 minutes alone (105 at most), not met.** The landing CI of dca600a
took 112 minutes (6735 s), with neither the kick bench nor the model bench's item 6 in the
sign-off (the rehearsal of 50d886f, with both, had not ended its spec check after 100 minutes).
Done since: the project's own tests run beside the sign-off in place of before it (`make test`;
some 5 minutes of one core that the sign-off's first minutes leave idle). The CI rehearsal of
946e6a0 (a clean clone, empty HOME, alone on the machine) took 99.0 minutes (5938 s: spec check
4474 s, fault runs 1446 s), SIGNOFF OPEN with the two model rows it met off the pending list.
The pool was full (7 to 8 of 8 slots) from the first minutes to the spec check's end, so the time
is the CPU's: some 490 ngspice CPU minutes of benches and the flow's two threads in the spec check,
then the fault runs (the model bench at three corners for the band-switch fault, the tune bench
at three corners for each of the two band-decoder faults). What the rest of the tracking work
would add, from the CPU minutes its benches printed (kick bench on b9f7ec5, `make kick`; item 6 in
the rehearsal of 50d886f):
- the kick bench in the spec check: 78 CPU minutes, about 10 minutes of the full pool, so some
  109 minutes in all;
- item 6 in the model bench: some 27 CPU minutes a corner in the spec check and again in the
  band-switch fault's model bench;
- the DAC fault against ramp_phase: a model-bench fault run at three corners with item 6, some
  70 CPU minutes a corner.
Together about 1100 CPU minutes against the 8 x 95 = 760 slot minutes that 95 minutes give, the
fault runs starting only after the spec check: out of reach on this machine while benches share
no results. They stay `make kick` and `make model-carries`, on `signoff/pending`.

**2026-12-22: 84.8 minutes with the kick in the sign-off.** The CI run of 590ff5f took 102
minutes (6137 s: spec check 4323 s, fault runs 1803 s) without the code kick, the model's tracking
errors or the DAC-driver fault. Four causes were removed, none of them an eased figure: slots stood
idle (the flow held one slot while it waited for its second, chain reservation kept slot indices,
dacmm's runs came last: `pool-idle-slots.md`); a failed side run of a fault's bench was read only
after its chain had ended; the model and loop benches each ran the frequency steps and full code
tables that only one of them reads, and the jitter bench ran curve steps that no row read
(`jitter-kappa-window-edge.md`). The kick bench and item 6 became one set of injected carry runs in
the model bench. The CI rehearsal of 2362894 (a clean clone, empty HOME, 2026-12-22) took 84.8
minutes (5090 s: spec check 3580 s with 356.7 ngspice CPU minutes, fault runs 1493 s with 141.3,
chain-bound on the band-switch fault's model bench, 24.8 minutes), with every check in but the
DAC-driver fault, which was added after it (some 118 ngspice CPU minutes more in the fault phase:
about 95 minutes in all, an estimate; `scripts/ci_cost.py` prints the table of a run).

**2026-12-22: 79.2 minutes with every check in.** The CI rehearsal of dba02b6 (a clean clone,
empty HOME, no other simulation beside it) took 4752 s: the spec check 2601 s (298.8 ngspice CPU
minutes, 58 of 58 items passed), the fault runs 2135 s (237.1 CPU minutes, the DAC-driver fault
caught at every corner). The fault phase ends on the DAC-driver fault's model bench at slow, 35.5
minutes from its patch; the spec check on the same benches took 3580 s in the rehearsal of
2362894, whose first 40 and last 10 minutes shared the machine with development runs. What stands
between this and 30 minutes: the spec check's some 320 CPU minutes of ngspice and flow are 40
minutes of the 8 slots at the least, the fault runs start only after it, and their longest chain is
one model bench at slow (`scripts/ci_cost.py` prints the table of a run; the README's CI time).
With two single-thread ngspice jobs beside it the whole time (a free-running ring deck run again
and again outside the pool), the rehearsal of 9f611a3 (the same benches) took 99.8 minutes
(spec check 3382 s, fault runs 2589 s) and ended SIGNOFF OPEN with the same figures: a busier
machine makes the CI slower and does not fail it.
