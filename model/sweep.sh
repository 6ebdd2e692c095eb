#!/usr/bin/env bash
# EMILC loop model: the 1 ms temperature sweep (0 -> 105 C in 1 ms, 1 % steps of vdd at 0.3 ms
# and of vddh at 0.6 ms, down in one run and up in another) on each corner's committed model
# parameters, tests/cases/model_params_{tt,slow,fast}.txt. Records each run's whole output, its
# exit status and the command in model/results/sweep_1ms_CORNER.txt, failures included; exits
# non-zero when a run failed (after recording every corner).
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root" || exit 2
make -s -f model/model.mk build/model/emilc_model || exit 2
mkdir -p model/results
status=0
for corner in tt slow fast; do
  params="tests/cases/model_params_$corner.txt"
  out="model/results/sweep_1ms_$corner.txt"
  cmd="build/model/emilc_model --params $params --scenario ramp --ramp-ms 1 --vdd-step-ms 0.3 --vddh-step-ms 0.6"
  {
    echo "* EMILC loop model, 1 ms temperature sweep at corner $corner (model), recorded by model/sweep.sh on $(date -u +%Y-%m-%d)"
    echo "* parameters: $(head -n 1 "$params")"
    echo "* command: $cmd"
    $cmd 2>&1
    rc=$?
    echo "* exit status $rc"
  } > "$out"
  grep -q '^\* exit status 0$' "$out" || status=1
  grep -E '^(ramp_lost_lock|ramp_peak_phase_ui|ramp_peak_dir|ramp_lost_lock_dir) =|^\* exit' "$out" | sed "s/^/$corner: /"
done
exit $status
