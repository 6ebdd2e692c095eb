# Model against transistors on a frequency step: the curve run's lock point creeps, 29.9 % at tt

- What failed: row model_freq (the largest per-period difference between the loop model's and the
  transistors' response to a +-0.3 % reference frequency step while locked, as % of the
  transistors' settled shift, at most 20 %). On the files of the CI rehearsal of 50d886f (model
  bench, extracted injector and ring, schematic otherwise, 2026-12-21; its curve run
  blocks/kappa and its frequency steps blocks/freq/{frequp,freqdown}), recomputed with
  benches/model.py's and meas/realign.py's own functions and the C++ model's freqstep on
  model_params_nokick.txt: 29.89 % at tt (the -0.3 % step: transistors +0.1343 UI after 11
  periods, model +0.0944), 25.67 % at slow (+0.3 %: -0.0532 against -0.0670), 5.12 % at fast.
- Looked for, and what the runs show (phases of those runs read again with loopfit.cycle_phases,
  the ring's error against the reference grid, model sign):
  - The lock point creeps. In the curve run at tt the ring settled at +0.378 UI before the first
    step (edge 12, 60 ns after its start), then at +0.40 after the +0.42 UI step's decay (edge 25),
    +0.42 after the -0.42 UI step's (edge 35), +0.43 after the +0.1 UI step's (edge 44), still
    rising 0.005 UI a period after the -0.08 UI step (edge 53). At the same error the net pull
    fell with time: at +0.4445 UI it was 0.0128 UI a period at edge 15 and 0.0054 at edge 39. The
    ring's free-running frequency is still rising (its bias and self-heating,
    realign-lock-creep.md) by some 0.0003 UI a period each period 100 to 200 ns after the start.
    At tt the lock point sits on a flat part of the curve (0.2 to 0.25 of the error removed a
    period over about 0.08 UI), so that creep moves it by 0.05 UI over the run; at slow (+0.105
    to +0.129 UI) and fast (+0.439 to +0.447 UI) the curve is steeper and it moves less. The
    frequency-step runs show the same creep after they settle: +0.0003 to +0.0008 UI a period at
    every corner and both steps.
  - The curve was built decay by decay, each against a straight settled line through 2 phases
    before its step and its last 2. On the flat part a decay has not settled when its moves fall
    under 0.002 UI (0.75 of the error left each period), and the creep does not lie on that line:
    the points of the four decays are each off by what their lines miss, and at tt the -0.08 UI
    step's points, made 220 ns after the start, fell on the leading side of the zero-drift lock.
  - Memory over more than one period: not found. One map e_(k+1) = e_k - G(e_k) + d(k) with a
    creeping drift d(k) = c (1 - exp(-(k + 1/2 - first) / tau)) fits every period of the curve run
    from edge 7 on (meas/realign.py map_fit): residual rms 0.0003 UI at tt (0.0038 without the
    creep), 0.0005 at slow (0.0030), 0.0003 at fast (0.0021). Iterated from the frequency-step
    runs' own phase before the step, with that fit's G and creep and nothing of the judged runs,
    it gives the -0.3 % step at tt within 0.7 % of its settled shift, slow's steps within 1.1 %,
    fast's within 4.6 % (a scratch driver on those files, 2026-12-21).
  - The pulse path's delay change with the reference period: it would move the two steps'
    responses in opposite directions; the misses were of one sign at every corner (+0.022 and
    +0.040 UI at tt, +0.014 and +0.013 at slow, +0.002 and +0.002 at fast, 11 periods on): the
    creep. Not measured on its own (the runs save no pp).
  - The lagging side at tt: the -0.42 UI step is pulled past the lock point in one injection
    (to +0.114 UI), so between -0.08 and -0.40 UI of the lock the curve run has no point; the +0.3
    % step settles the transistors there (-0.086 UI). The file's curve drew a straight line from
    -0.026 to -0.373 UI across it (settled -0.105 UI); the map's straight line from its last knot
    to the -0.42 UI step's over-pull gives -0.055: neither is measured.
- Fix: (1) the curve run reads its whole run as one map with the creep (realign.map_fit), placed
  on the model's scale at the lock before the first step (realign.map_curve), and writes that as
  the `realign` lines; (2) two wider lag steps (-0.2 and -0.12 UI, 6 edges each) end the curve
  run, so that the lagging side between -0.08 and -0.4 UI is measured at every corner; (3) the
  model's freqstep carries the creep still to come after the step's edge (--creep-ui,
  --creep-periods: the ring's start-up settling, RingSettling), taken from the curve run's map at
  the frequency-step runs' own lock edge (the same deck, locked at the same edge), so that model
  and transistors are compared in the same state. The ramp and the other scenarios leave the
  settling off: it has gone some 100 ns after a start, and they judge nothing within microseconds
  of one.
- Figures (model_freq: the C++ model's freqstep on the map curve, against the rehearsal's
  frequency-step runs as read; scratch drivers under build/ calling the bench's functions,
  2026-12-21; the parameter file the rehearsal's model_params_nokick.txt with its kappa and
  realign lines replaced, views extracted injector and ring, schematic otherwise):
  - tt: 9.94 % (+0.3 %, K = 2: -0.0773 UI against -0.0857; -0.3 %: 4.32 %), kappa 0.331, creep
    +0.0231 UI a period still to come after the step's edge, time constant 60 periods. Its curve
    run is a new one: benches/model.py kappa_run with the wider lag steps, called by a development
    driver on the rehearsal's tt header and cells (band 6 fine 80, f0 from its code table,
    build/curve-tt, 2026-12-21, 1106 s of ngspice CPU); its phases up to the first step equal the
    rehearsal's curve and frequency-step runs' to every digit (the same deck and state). The
    -0.2 and -0.12 UI steps measured the lagging side at -0.120 and -0.057 UI (pulls -0.101 and
    -0.040 UI a period). Without the creep in the model: 8.58 %.
  - slow: 6.47 % (+0.3 %, K = 4; -0.3 %: 3.66 %), kappa 0.735, creep +0.0196 UI a period to
    come, time constant 30 periods, on a new curve run with the wider lag steps made the same way
    (build/curve-slow, band 7 fine 104, 2026-12-21; phases up to the first step equal the
    rehearsal's); without the creep in the model 19.58 %. On the rehearsal's own curve run
    (without the wider lag steps): 8.36 %, and 22.08 % without the creep.
  - fast: 5.97 % (-0.3 %, K = 11; +0.3 %: 2.66 %), kappa 1.059, creep +0.0180 UI a period to
    come, time constant 60 periods, on a new curve run with the wider lag steps (build/curve-fast,
    band 4 fine 79, 2026-12-21; phases up to the first step equal the rehearsal's); without the
    creep in the model 11.72 %. On the rehearsal's own curve run: 2.52 %, and 6.05 % without the
    creep.
  - The rehearsal's tt curve run alone gives no figure: map_curve refuses a curve with one
    lag-side point ("realign needs at least two points on each side of 0").
  The three new curve runs took 1106 s (tt), 964 s (slow) and 1107 s (fast) of ngspice CPU, the
  rehearsal's without the wider steps 1107, 901 and 1002 s (other loads on the machine differ). Not run: the model
  bench itself (`signoff sim ... model`) on this tree at any corner, and the loop bench, whose
  parameter file now takes the map curve too.
