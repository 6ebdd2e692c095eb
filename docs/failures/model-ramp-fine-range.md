# Model: the main ring ran out of fine codes in the 0 to 105 C ramp at one corner

- What failed: the logic bench's case `fast/ramp` (`make logic-bench`, 2026-12-19, on the
  hand-written placeholder tests/cases/model_params_fast.txt, figures from the model) raised lol
  once and the main ring slipped: the tracking had moved the main fine code from 64 to 127, and
  the ring kept slowing.
- Cause: drift tracking moves the fine code only, never the band, and the cold start at 0 C
  leaves the code near mid-scale; this table's fine range (26 % a band) leaves about 12 % above
  mid-scale, while its tc1 of -0.9e-3/K asks for about 9.5 % over 105 K plus the concave top of
  the fine curve. The tt and slow placeholders end at fine 127 and 117 without a loss.
- Fix: not in the model. The placeholder's figures are not from a run; with the model bench's
  files the same case shows whether the real rings have the range. If they do not, the logic
  would need to start hot-side codes lower, or to change band while tracking.
