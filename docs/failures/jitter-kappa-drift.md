# jitter: kappa from a plain geometric fit was off

**What failed.** Fitting e[i+1] = (1 - kappa) e[i] to the ring's phase changes after a 0.05 UI
reference step (pulse generator, injector and ring, tt, 2026-12-19) left a residual of 19 % of
the first change, and the phases before the step were still moving by -0.012 UI a period.

**Cause.** The ring's bias node is still settling (see docs/failures/jitter-kick-isf.md), so its
free-running frequency, and with it the locked ring's static phase against the reference, drifts
through the run; what is left of the first lock-in decays with the same ratio as the step.

**Fix.** noise.fit_realignment fits p[i] = a + b i + c (1 - kappa)^i to the phases after the
step (kappa searched in (0, 1)), which takes a steady drift b and any leftover lock-in into
account: kappa 0.548 with a drift of -3.5 mUI a period and an rms residual of 0.07 mUI on the same
run. Seven periods after the step are simulated.

**Later.** That fit was replaced: the locked phase settles in a way a steady drift does not
describe (docs/failures/jitter-kappa-settling.md).
