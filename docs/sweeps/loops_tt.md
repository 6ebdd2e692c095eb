# The whole transistor loop at N = 12, 14 and 16 (0 C, 105 C), tt

Written by `make loops` (`python3 benches/loops.py`) on 2026-12-20 22:02 UTC from the run folders under `build/loops/`. Transistor figures: ngspice, schematic with the drawn blocks extracted (capacitance only); the loop bench's banner: `extracted injector and ring, schematic otherwise`; corner tt (process and supplies), each run `signoff sim signoff/emilc.toml loop --corner tt --out DIR` with the loop bench's parameters in the environment (named per run; signoff passes its environment on to the bench, and each bench's first line says the mode it read). Model figures: the C++ loop model (build/model/emilc_model), not transistors.

The codes of t0 and t105: the model's `trimhold` scenario (a cold start, the trim, at 27 C; the temperature ramped to 0 or 105 C in 10 ms with tracking on, supplies held; 200 us more; the main ring's codes then) on the committed parameter file tests/cases/model_params_tt.txt (bench model at tt on the extracted ring and injector: its code table, temperature and supply coefficients, injection delay and realignment curve), run by this target; its figures are in `trim.json` beside the run folders.

| run | N | temperature | codes (band, fine) | locked | power (mW) | spur (dBc) | static phase, transistors (UI) | static phase, model (UI) | static error from the zero-drift lock, transistors / model (UI) | model_error_pct | failures met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| n12 | 12 | 27 C | 2, 76 | yes | 54.431 | -42.07 | +0.4956 | +0.3853 (code's f: +0.4112) | +0.0031 / +0.0297 (code's f: +0.0038) | - | * model_error_pct NOT MEASURED at tt: the whole loop's step response: not locked and settled before the step: the phase moved 0.0337 UI from one period to the next (at most 0.02 UI); the row model_agreement has no value; signoff: row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: locked, power_mw, ref_spur_dbc, vce_max_v, ic_max_ma_per_nx); see build/loops/n12/spec/loop/tt/command.log |
| n14 | 14 | 27 C | 4, 74 | yes | 54.946 | -35.32 | +0.4006 | +0.4541 (code's f: +0.4938) | -0.0039 / +0.0301 (code's f: -0.0096) | 9.14 (code's f: 5.21) | none |
| t0 | 16 | 0 C | 6, 72 | yes | 56.243 | -32.12 | +0.4658 | -0.4537 (code's f: -0.4113) (trim: -0.4209) | -0.0295 / +0.0025 (code's f: -0.0399) (trim: -0.0317) | 11.14 (code's f: 7.51) | signoff: row ref_spur, missed on the schematic: -32.12 dBc (at most -35) at tt |
| t105 | 16 | 105 C | 6, 53 | yes | 53.447 | -36.92 | -0.4693 | -0.4079 (code's f: -0.3675) (trim: -0.4009) | -0.0502 / -0.0217 (code's f: -0.0621) (trim: -0.0299) | 23.65 (code's f: 19.51) | signoff: row model_agreement, missed on the schematic: 23.65 % (at most 20) at tt |
| n12l | 12 | 27 C (14 periods before the step) | 2, 76 | yes | 54.430 | -42.05 | +0.4955 | +0.3853 (code's f: +0.4112) | +0.0032 / +0.0297 (code's f: +0.0038) | 43.42 (code's f: 0.81) | signoff: row model_agreement, missed on the schematic: 43.42 % (at most 20) at tt |

Columns: locked, power (both supplies) and spur (tap t0, 200 MHz from its carrier, which is N x 50 MHz) are the loop bench's figures over its last 20 reference periods. Static phase, transistors: the whole loop's settled phase against the reference as the bench reads it (meas.lock_figures: the ring's last rising edge before the reference's crossing at its pin, less that crossing, in ring UI; a ring early reads lower). Static phase, model: the model's step scenario held at the same codes, N and temperature on the parameter file that the run's block side wrote (its code table, the curve run's realignment curve and kappa at these codes, at this temperature), its settled theta in the same sign. The model's absolute phase sets the ring's edge at the injection instant when the drift is zero; the transistors' does not (their pulse lands away from the ring's edge), so the two absolute figures differ by that offset. The next column compares what the detuning adds: on transistors the curve run's lock point from its zero-drift lock (e_s, meas/realign.py) moved by what the whole loop settled at against the curve run's lock phase; in the model the settled error that its realignment sees; both with a ring early reading higher. `code's f:` gives the model's two figures on that file with the preset code added at its measured free-running frequency: the block side's table samples each band at fine 0, 42, 85 and 127 only, and its straight line between them runs some 0.2 % above the ring at codes between (t0, t105), which moves the model's lock point; model_error_pct beside it (`code's f:`) is the bench's comparison made again, on the whole loop's step errors of the run's loop.csv, with the model on that file. For t0 and t105, `trim:` gives the same two model figures held at the trim's codes on the committed parameter file (27 C, its coefficients carrying the ring and the delay to the temperature): the model's own prediction from the 27 C trim.

## Run n12: N = 12, 27 C (the corner's)

- command (started 2026-12-20 21:27 UTC): `EMILC_LOOP_N=12 EMILC_JOBS=4 PYTHONUNBUFFERED=1 signoff sim signoff/emilc.toml loop --corner tt --out build/loops/n12`; the second run of this command: the first, started by hand at 20:40 UTC before benches/loops.py existed, ended with the same figures (printed on the terminal of `make loops`), and a pass of `make loops` that did not yet keep ended runs started it again, so that signoff emptied its folder
- folder: `build/loops/n12` (bench log `spec/loop/tt/command.log`)
- signoff's last line: `Not a sign-off. Schematic of bgr, pulsegen, cmldiv2, cml2cmos, spine and 1 more; runs in build/loops/n12/spec`; rows missed: row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: locked, power_mw, ref_spur_dbc, vce_max_v, ic_max_ma_per_nx); see build/loops/n12/spec/loop/tt/command.log
- codes: (2, 76), free-running 2.4005 GHz (the bench's preset search)
- figures: locked = 1, power_mw = 54.431, ref_spur_dbc = -42.07, vce_max_v = 1.277, ic_max_ma_per_nx = 1.5228
- curve run at these codes: lock phase +0.4964 UI, free-running drift +0.0023 UI a period, lock point +0.0023 UI from the zero-drift lock, kappa 0.4709
- model held at the codes (step scenario, N = 12, the run's parameter file): static phase +0.3853 UI (bench sign), error the realignment sees +0.0297 UI
- the same with the code at its measured frequency (n12.model_params_f0.txt): static phase +0.4112 UI, error +0.0038 UI
- ngspice CPU: 33.1 minutes
- failures met: * model_error_pct NOT MEASURED at tt: the whole loop's step response: not locked and settled before the step: the phase moved 0.0337 UI from one period to the next (at most 0.02 UI); the row model_agreement has no value; signoff: row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: locked, power_mw, ref_spur_dbc, vce_max_v, ic_max_ma_per_nx); see build/loops/n12/spec/loop/tt/command.log

## Run n14: N = 14, 27 C (the corner's)

- command (started 2026-12-20 21:27 UTC): `EMILC_LOOP_N=14 EMILC_JOBS=4 PYTHONUNBUFFERED=1 signoff sim signoff/emilc.toml loop --corner tt --out build/loops/n14`; the second run of this command: the first, started by hand at 20:41 UTC before benches/loops.py existed, ended with the same figures (printed on the terminal of `make loops`), and a pass of `make loops` that did not yet keep ended runs started it again, so that signoff emptied its folder
- folder: `build/loops/n14` (bench log `spec/loop/tt/command.log`)
- signoff's last line: `Not a sign-off. Schematic of bgr, pulsegen, cmldiv2, cml2cmos, spine and 1 more; runs in build/loops/n14/spec`; rows missed: none
- codes: (4, 74), free-running 2.7989 GHz (the bench's preset search)
- figures: locked = 1, power_mw = 54.946, ref_spur_dbc = -35.32, model_error_pct = 9.14, vce_max_v = 1.2617, ic_max_ma_per_nx = 1.8908
- curve run at these codes: lock phase +0.4055 UI, free-running drift -0.0054 UI a period, lock point -0.0088 UI from the zero-drift lock, kappa 0.3156
- model held at the codes (step scenario, N = 14, the run's parameter file): static phase +0.4541 UI (bench sign), error the realignment sees +0.0301 UI
- the same with the code at its measured frequency (n14.model_params_f0.txt): static phase +0.4938 UI, error -0.0096 UI
- ngspice CPU: 33.6 minutes
- failures met: none

## Run t0: N = 16, 0 C

- command (started 2026-12-20 20:47 UTC): `EMILC_LOOP_N=16 EMILC_JOBS=4 PYTHONUNBUFFERED=1 EMILC_LOOP_TEMP_C=0 EMILC_LOOP_CODES=6,72 signoff sim signoff/emilc.toml loop --corner tt --out build/loops/t0`; started by an earlier pass of `make loops`, whose trim ran on the committed parameter file's coefficients with run n12's code table, before the committed file itself became the drawn ring's; the trim on the committed file holds the same codes (band 6 fine 72); followed by `make loops`
- folder: `build/loops/t0` (bench log `spec/loop/tt/command.log`)
- signoff's last line: `Not a sign-off. Schematic of bgr, pulsegen, cmldiv2, cml2cmos, spine and 1 more; runs in build/loops/t0/spec`; rows missed: row ref_spur, missed on the schematic: -32.12 dBc (at most -35) at tt
- codes: (6, 72), free-running 3.1941 GHz (held: the model's trim, below)
- figures: locked = 1, power_mw = 56.243, ref_spur_dbc = -32.12, model_error_pct = 11.14, vce_max_v = 1.3187, ic_max_ma_per_nx = 2.2899
- curve run at these codes: lock phase +0.4759 UI, free-running drift -0.0293 UI a period, lock point -0.0396 UI from the zero-drift lock, kappa 0.6829
- model held at the codes (step scenario, N = 16, the run's parameter file): static phase -0.4537 UI (bench sign), error the realignment sees +0.0025 UI
- the same with the code at its measured frequency (t0.model_params_f0.txt): static phase -0.4113 UI, error -0.0399 UI
- the model's trim (trimhold, 27 C -> 0 C in 10 ms, 200 us held, on tests/cases/model_params_tt.txt): trim band 6 fine 66, held band 6 fine 72, locked 1, 6 tracking steps; held at those codes at 0 C: static phase -0.4209 UI (bench sign), error -0.0317 UI
- ngspice CPU: 42.7 minutes
- failures met: signoff: row ref_spur, missed on the schematic: -32.12 dBc (at most -35) at tt

## Run t105: N = 16, 105 C

- command (started 2026-12-20 20:51 UTC): `EMILC_LOOP_N=16 EMILC_JOBS=4 PYTHONUNBUFFERED=1 EMILC_LOOP_TEMP_C=105 EMILC_LOOP_CODES=6,53 signoff sim signoff/emilc.toml loop --corner tt --out build/loops/t105`
- folder: `build/loops/t105` (bench log `spec/loop/tt/command.log`)
- signoff's last line: `Not a sign-off. Schematic of bgr, pulsegen, cmldiv2, cml2cmos, spine and 1 more; runs in build/loops/t105/spec`; rows missed: row model_agreement, missed on the schematic: 23.65 % (at most 20) at tt
- codes: (6, 53), free-running 3.1915 GHz (held: the model's trim, below)
- figures: locked = 1, power_mw = 53.447, ref_spur_dbc = -36.92, model_error_pct = 23.65, vce_max_v = 1.2787, ic_max_ma_per_nx = 1.7331
- curve run at these codes: lock phase -0.4578 UI, free-running drift -0.0423 UI a period, lock point -0.0617 UI from the zero-drift lock, kappa 0.4738
- model held at the codes (step scenario, N = 16, the run's parameter file): static phase -0.4079 UI (bench sign), error the realignment sees -0.0217 UI
- the same with the code at its measured frequency (t105.model_params_f0.txt): static phase -0.3675 UI, error -0.0621 UI
- the model's trim (trimhold, 27 C -> 105 C in 10 ms, 200 us held, on tests/cases/model_params_tt.txt): trim band 6 fine 66, held band 6 fine 53, locked 1, 13 tracking steps; held at those codes at 105 C: static phase -0.4009 UI (bench sign), error -0.0299 UI
- ngspice CPU: 42.4 minutes
- failures met: signoff: row model_agreement, missed on the schematic: 23.65 % (at most 20) at tt

## Run n12l: N = 12, 27 C (the corner's), 14 injected periods before the phase step

- command (started 2026-12-20 21:27 UTC): `EMILC_LOOP_N=12 EMILC_JOBS=4 PYTHONUNBUFFERED=1 EMILC_LOOP_LOCK_PERIODS=14 signoff sim signoff/emilc.toml loop --corner tt --out build/loops/n12l`
- folder: `build/loops/n12l` (bench log `spec/loop/tt/command.log`)
- signoff's last line: `Not a sign-off. Schematic of bgr, pulsegen, cmldiv2, cml2cmos, spine and 1 more; runs in build/loops/n12l/spec`; rows missed: row model_agreement, missed on the schematic: 43.42 % (at most 20) at tt
- codes: (2, 76), free-running 2.4005 GHz (the bench's preset search)
- figures: locked = 1, power_mw = 54.43, ref_spur_dbc = -42.05, model_error_pct = 43.42, vce_max_v = 1.277, ic_max_ma_per_nx = 1.5228
- curve run at these codes: lock phase +0.4964 UI, free-running drift +0.0023 UI a period, lock point +0.0023 UI from the zero-drift lock, kappa 0.4709
- model held at the codes (step scenario, N = 12, the run's parameter file): static phase +0.3853 UI (bench sign), error the realignment sees +0.0297 UI
- the same with the code at its measured frequency (n12l.model_params_f0.txt): static phase +0.4112 UI, error +0.0038 UI
- ngspice CPU: 35.8 minutes
- failures met: signoff: row model_agreement, missed on the schematic: 43.42 % (at most 20) at tt

