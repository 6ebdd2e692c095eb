# Loop bench at 0 C and 105 C on the trimmed codes: the spur row at 0 C, the model row at 105 C

- What failed: the whole transistor loop at N = 16, tt process and supplies, held at the codes
  that the loop model's tracking holds after a 27 C trim (`make loops`, runs t0 and t105:
  `EMILC_LOOP_N=16 EMILC_LOOP_TEMP_C=0 EMILC_LOOP_CODES=6,72` and `EMILC_LOOP_TEMP_C=105
  EMILC_LOOP_CODES=6,53`, each `signoff sim signoff/emilc.toml loop --corner tt`, started
  2026-12-20 20:47 and 20:51 UTC; schematic ngspice with the drawn ring and injector extracted).
  Both locked (16 cycles in each of the last 20 periods, largest phase step 0.0004 and 0.0012 UI).
  At 0 C the row ref_spur was missed: -32.12 dBc (at most -35). At 105 C the row model_agreement
  was missed: 23.65 % (at most 20). Every other row of the loop bench was met in both runs
  (power 56.2 and 53.4 mW; largest VCE 1.319 and 1.279 V; |Ic| per emitter 2.29 and 1.73 mA).
- What the runs show. 0 C: the held ring runs free at 3.1941 GHz (-0.18 %, one fine code's worth),
  a drift of -0.029 UI a period that each injection takes out. The other runs' spurs do not
  follow the drift alone (N = 12, drift +0.002 UI: -42.07 dBc; N = 14, -0.005 UI: -35.32 dBc;
  105 C, -0.042 UI: -36.92 dBc), so the cause is not established. 105 C: after the -0.1 UI step
  the transistors' error fell to -0.0447, -0.0295, -0.0231, -0.0200, -0.0183, -0.0172, -0.0162 UI
  and the model's (the curve run at these codes, kappa 0.474) to -0.0213, -0.0059, -0.0016, 0; the
  whole loop's phase still crept by about 0.0007 UI a period over the judged window (-0.455 to
  -0.470 UI), a slow tail that the model, whose curve comes from a block run that stops once its
  phase moves under 0.002 UI a period, does not have.
- Fix: none made here. What would find the causes: at 0 C, the spur at fine 71 and 73 (the
  drift's sign and size at one temperature) and with the injector's pulse at these codes; at
  105 C, a longer whole run to see where the creep ends (a slow bias or self-heating settling of
  the HBTs at 105 C is one candidate), and the curve run's own tail at 105 C.
- Also met: the model's static error with the block side's code table is 0.03 to 0.04 UI off the
  curve run's lock point at both temperatures, because that table samples each band at fine 0,
  42, 85 and 127 only and its straight line runs 0.20 % (t0) and 0.17 % (t105) above the ring's
  measured frequency at fine 72 and 53; with the code's own frequency added the model's static
  error is -0.0399 and -0.0621 UI against the curve run's -0.0396 and -0.0617 UI
  (docs/sweeps/loops_tt.md). With it the comparison of the step responses gives 7.51 % at 0 C and
  19.51 % at 105 C (from 11.14 and 23.65 %), the remaining 105 C difference being the slow tail
  above (docs/failures/loop-n12-step-settling.md has the table's cause). The sign-off's N = 16
  comparison uses the same table (unchanged here).
