#!/usr/bin/env bash
# EMILC loop model: the 1 ms temperature sweeps (make sweep) on each corner's committed model
# parameters, tests/cases/model_params_{tt,slow,fast}.txt: 0 -> 105 C and 105 -> 0 C, each a
# cold start at its first temperature, then the linear ramp in 1 ms with 1 % steps of vdd at
# 0.3 ms and of vddh at 0.6 ms (the model runs both steps down, then both up), the Verilated
# controller in the loop. Keeps each run's whole output, its exit status and the command in
# model/results/sweep_1ms_CORNER_DIR.txt (DIR up or down), failures included; then writes the
# record docs/sweeps/temp_sweep.md (model/sweep_record.py). Exits non-zero when a run failed
# (a non-zero exit or a lost lock), after recording every run.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root" || exit 2
make -s -f model/model.mk build/model/emilc_model || exit 2
mkdir -p model/results
status=0
raws=()
for corner in tt slow fast; do
  params="tests/cases/model_params_$corner.txt"
  for dir in up down; do
    if [ $dir = up ]; then t0=0; t1=105; else t0=105; t1=0; fi
    out="model/results/sweep_1ms_${corner}_$dir.txt"
    cmd="build/model/emilc_model --params $params --scenario ramp --temp-dir heat --ramp-ms 1 --vdd-step-ms 0.3 --vddh-step-ms 0.6 --t-start-c $t0 --t-end-c $t1"
    echo "sweep: corner $corner, $t0 -> $t1 C: $cmd"
    {
      echo "* EMILC loop model, 1 ms temperature sweep at corner $corner (model), recorded by model/sweep.sh on $(date -u '+%Y-%m-%d %H:%M UTC')"
      echo "* parameters file: $params"
      echo "* parameters: $(head -n 1 "$params")"
      echo "* temperature: $t0 -> $t1 C"
      echo "* command: $cmd"
      $cmd 2>&1
      rc=$?
      echo "* exit status $rc"
    } > "$out"
    grep -q '^\* exit status 0$' "$out" || status=1
    grep -E '^(ramp_lost_lock|ramp_peak_phase_ui|ramp_tracking_steps)(_down|_up)? =|^\* exit' "$out" | sed "s/^/  $corner $t0->$t1 C: /"
    raws+=("$out")
  done
done
python3 model/sweep_record.py --out docs/sweeps/temp_sweep.md --command "make sweep" "${raws[@]}" || status=1
exit $status
