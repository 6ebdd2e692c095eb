# Model bench: the free-running ring's fine-step transient has not ended 2 to 4 ns after the step (tt, drawn ring)

- What failed: the model bench at tt (`signoff sim signoff/emilc.toml model --corner tt --out
  build/model-tt`, 2026-12-21, on a copy of this tree whose ring schematic is the drawn ring's
  (vdl on cap_cmim, see "The merged tree's ring schematic is not the drawn ring"); extracted ring
  and injector, schematic otherwise) ended without its figures after 2426 s: "step 76 -> 75: the
  windows after it read excesses +0.0658 +0.0437 UI (at most 0.003 UI apart): the step's
  transient has not ended". The no-kick ramp tracked band 6 fine 75 .. 82 and band 7 fine 44 ..
  50; free_kicks stepped 63/64, 75/76, 77/78, 78/79, 79/80 (band 6) and 45/46, 46/47, 47/48, 63/64
  (band 7) both ways. Read afterwards with the bench's own functions from the run folder
  (model/salvage_run.py; not the bench's figures): 8 of the 18 steps read excesses that differ
  by more than 0.003 UI between the windows 1.5 .. 2.75 ns and 2.75 .. 4 ns after the step (the
  largest: 79 -> 80 +0.0870 / +0.0235, 47 -> 48 +0.0607 / +0.0280 UI); the settled ones kicked
  +0.0887 (63 -> 64) and -0.0808 (64 -> 63) in band 6, +0.0935 / -0.0866 in band 7, -0.0277
  (78 -> 77), -0.0148 (46 -> 47). The frequency read in the later window is not the code's
  either: an up-step read +0.48 to +0.56 % and the same step down -0.24 to -0.32 % (the control's
  drift taken out), where the code table's steps there are 0.18 to 0.21 %: the ring's frequency
  is still moving 4 ns after the step.
- Cause: on the drawn ring (its local rail vdl on 9.6 pF of cap_cmim) a fine-code step moves the
  ring's frequency by about twice its settled size for longer than the 3.75 ns from the step to
  the next reference edge, so the free-running picture (the transient ends within a reference
  period, the injection then meets a phase error that the curve realigns) does not hold there;
  the kick bench on the same drawn ring read 0.0816 UI at 63 -> 64 on the injected ring (its
  phase moved 0.034, 0.029, 0.013 UI in the periods after the step: the same slow tail).
- Fix: not made here. The bench refuses these steps, as it must. The newer rail (an NMOS gate of
  some 36 pF, droop 12 mV in place of 45 mV, schematic) is the ring's fix (its header); once it is
  drawn, the model bench runs again on the drawn ring. The model on the run's no-kick file with
  the kick table read as above (the later window for every step, 8 not settled) and
  lock_phase_per_k -1.10e-4 UI/K from the run's two lock points (12 edges, last moves 0.0004 and
  0.0008 UI): ramp_peak_phase_ui 0.1286 UI, ramp_lost_lock 0, coldstart_us 87.0, drift_lost_lock
  0, drift_peak_phase_ui 0.2912 UI (model; `python3 model/salvage_run.py RUN OUT`, 2026-12-21).
- CPU of that run (its command.log): 80.2 ngspice CPU minutes, 49.2 of them items 1 to 5 (the
  curve run 20.3 in one run, the frequency steps 14.4, the code table 11.3) and 31.0 the carry
  part (the free-ring steps 15.2 in two sessions of 6.9 and 8.4, the lock points 10.8, the carry
  frequencies 5.0); 2426 s of wall time with the pool shared.
