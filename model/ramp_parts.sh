#!/usr/bin/env bash
# EMILC loop model: the parts of the ramp's peak phase error. On each corner's committed model
# parameters (tests/cases/model_params_CORNER.txt) it runs the model's ramp scenario heating only (--temp-dir heat: 0 -> 105 C
# in 10 ms, 1 % steps of vdd at 3 ms and vddh at 6 ms, down in one run and up in another) as the
# heating runs of the model bench, then the same with one cause at a time left in or taken out:
#   full             the scenario as the model bench runs it
#   ramp_alone       no supply step (--step-pct 0)
#   vdd_step_alone   no temperature ramp (--t-end-c 0), the ring's vddh coefficient set to 0
#   vddh_step_alone  no temperature ramp, the ring's vdd coefficient and the injection delay's
#                    vdd coefficient set to 0
#   no_delay_drift   the injection delay's vdd and temperature coefficients set to 0
#   tracking_alone   no supply step and no delay drift: what the tracking of the temperature
#                    drift leaves (its quantisation, its dead band, where it starts)
#   mismatch_0p4     the replica 0.4 % fast (--replica-mismatch-pct 0.4), as in the logic bench,
#                    so that the stored offset is not 0
#   vddh_at_MS       the full scenario with the vddh step at MS = 5.6, 5.7 .. 6.4 ms instead of 6
#                    (--vddh-step-ms MS): where the step falls against the tracking's steps
# A parameter file with a coefficient set to 0 is a copy of the committed one with that line
# changed, written under build/model/ramp-parts/ (never committed). Records each run's command and
# figures in model/results/ramp_parts_CORNER.txt, failures included; exits non-zero when a run
# failed (after recording every corner). Usage: model/ramp_parts.sh [CORNER...] (tt slow fast).
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root" || exit 2
make -s -f model/model.mk build/model/emilc_model || exit 2
model=build/model/emilc_model
work=build/model/ramp-parts
mkdir -p model/results "$work" || exit 2
figures='ramp_lost_lock|ramp_peak_phase_ui|ramp_peak_t_ms|ramp_peak_signed_ui|ramp_peak_delay_ui|ramp_peak_realigned_ui|ramp_delay_drift_ui|ramp_peak_dir|ramp_lost_lock_dir'

# variant FILE OUT KEY=VALUE...: a copy of FILE with each KEY's line set to VALUE (the key must be
# there)
variant() {
  local file=$1 out=$2
  shift 2
  cp "$file" "$out" || return 1
  local pair key value
  for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    grep -q "^$key " "$out" || { echo "ramp_parts: $file has no $key" >&2; return 1; }
    sed -i "s/^$key .*/$key $value/" "$out" || return 1
  done
}

status=0
corners=("$@")
[ ${#corners[@]} -eq 0 ] && corners=(tt slow fast)
for corner in "${corners[@]}"; do
  params="tests/cases/model_params_$corner.txt"
  out="model/results/ramp_parts_$corner.txt"
  [ -f "$params" ] || { echo "ramp_parts: $params is missing" >&2; status=1; continue; }
  variant "$params" "$work/${corner}_no_kvddh.txt" kvddh_per_v=0 &&
    variant "$params" "$work/${corner}_no_vdd.txt" kvdd_per_v=0 inj_delay_per_v=0 &&
    variant "$params" "$work/${corner}_no_delay_drift.txt" inj_delay_per_v=0 inj_delay_per_k=0 ||
    { status=1; continue; }
  runs=(
    "full|$params|"
    "ramp_alone|$params|--step-pct 0"
    "vdd_step_alone|$work/${corner}_no_kvddh.txt|--t-end-c 0"
    "vddh_step_alone|$work/${corner}_no_vdd.txt|--t-end-c 0"
    "no_delay_drift|$work/${corner}_no_delay_drift.txt|"
    "tracking_alone|$work/${corner}_no_delay_drift.txt|--step-pct 0"
    "mismatch_0p4|$params|--replica-mismatch-pct 0.4"
  )
  for ms in 5.6 5.7 5.8 5.9 6.1 6.2 6.3 6.4; do runs+=("vddh_at_$ms|$params|--vddh-step-ms $ms"); done
  {
    echo "* EMILC loop model, the parts of the ramp's peak phase error at corner $corner (model), recorded by model/ramp_parts.sh on $(date -u +%Y-%m-%d) at $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- rtl model/src model/tests model/model.mk || echo ' with changes to rtl/ or model/src/, model/tests/, model/model.mk')"
    echo "* parameters: $(head -n 1 "$params")"
    for run in "${runs[@]}"; do
      IFS='|' read -r name file options <<< "$run"
      cmd="$model --params $file --scenario ramp --temp-dir heat $options"
      echo "* run $name: $cmd"
      text="$($cmd 2>&1)"
      rc=$?
      echo "$text" | grep -E "^(ramp_lost_lock_down|ramp_lost_lock_up|ramp_peak_phase_ui_down|ramp_peak_phase_ui_up|ramp_delay_drift_ui_down|ramp_delay_drift_ui_up|$figures) =" | sed "s/^/$name: /"
      echo "* run $name: exit status $rc"
      [ $rc -eq 0 ] || echo "$text" | tail -n 5 | sed 's/^/* /'
    done
  } > "$out"
  if grep -q '^\* run .*: exit status [^0]' "$out"; then status=1; fi
  grep -E "^[a-z_0-9]+: ramp_peak_phase_ui =|exit status [^0]" "$out" | sed "s/^/$corner: /"
done
exit $status
