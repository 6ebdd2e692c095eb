#!/usr/bin/env bash
# The planted-bug patches of the logic's own cases: each patch of tests/faults/ below is applied
# to a copy of rtl/ and tests/rtl/ (build/logic/fault-cases/NAME/), and the bench named with it
# must fail there, printing every line given for it (the case that the repair's test is). The
# same benches pass on the RTL itself (make rtl-test runs them first). Prints one line a patch,
# `fault-cases: NAME: caught (...)` or `... NOT CAUGHT`, and exits non-zero when any patch is not
# caught, does not apply, or its bench could not be compiled or run.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$root/build/logic/fault-cases"
cd "$root" || exit 2
for tool in iverilog vvp patch python3; do
  command -v "$tool" > /dev/null || { echo "fault-cases: $tool not found" >&2; exit 2; }
done

# patch | bench (a tests/rtl/*_tb.sv, or reset for run_reset_test.sh) | lines it must print (;)
cases=(
  "logic_ctrl_start_writes_mode|regs|regs_tb: case ctrl_start: FAIL"
  "logic_state_no_reset|reset|* unknown flop: dut.u_seq.state_q;* reset_unknown_flops = 1;reset_unknown_outputs = 0"
  "logic_wait_no_reset|reset|* unknown flop: dut.u_seq.wait_q;* reset_unknown_flops = 1;reset_unknown_outputs = 0"
  "logic_tries_no_reset|reset|* unknown flop: dut.u_seq.u_lock_det.tries_q;* reset_unknown_flops = 1;reset_unknown_outputs = 0"
  "logic_settings_unwired|settings|settings_tb: case lock_k: FAIL;settings_tb: case wait: FAIL;settings_tb: case settle: FAIL;settings_tb: case vtol: FAIL;settings_tb: case lock_tries: FAIL;settings_tb: case lock_band: FAIL;settings_tb: case loss_thr: FAIL;settings_tb: case trk_refuse: FAIL;settings_tb: case trk_margins: FAIL;settings_tb: case readback: FAIL"
  "logic_binary_crossing|gray_skew|gray_skew_tb: case late_bit_main: FAIL;gray_skew_tb: case late_bit_replica: FAIL"
)

failed=0
for entry in "${cases[@]}"; do
  IFS='|' read -r name bench expect <<< "$entry"
  dir="$work/$name"
  rm -rf "$dir" && mkdir -p "$dir/tests" || exit 2
  cp -r rtl "$dir/rtl" && cp -r tests/rtl "$dir/tests/rtl" || exit 2
  if ! (cd "$dir" && patch -p1 -s --no-backup-if-mismatch < "$root/tests/faults/$name.patch") \
      > "$dir/patch.log" 2>&1; then
    cat "$dir/patch.log"
    echo "fault-cases: $name: FAIL (the patch does not apply)"
    failed=1
    continue
  fi
  if [ "$bench" = reset ]; then
    bash "$dir/tests/rtl/run_reset_test.sh" "$dir/reset" > "$dir/run.log" 2> "$dir/stderr.log"
    rc=$?
    if [ "$rc" -ne 0 ] && [ "$rc" -ne 1 ]; then
      cat "$dir/stderr.log"
      echo "fault-cases: $name: FAIL (the reset test did not run, exit $rc)"
      failed=1
      continue
    fi
  else
    if ! (cd "$dir" && iverilog -g2012 -I tests/rtl -o "$dir/$bench.vvp" -c rtl/emilc_ctrl.f \
        "tests/rtl/${bench}_tb.sv") 2> "$dir/compile.log"; then
      cat "$dir/compile.log"
      echo "fault-cases: $name: FAIL (compile)"
      failed=1
      continue
    fi
    (cd "$dir" && vvp -n "$dir/$bench.vvp") > "$dir/run.log" 2>&1
    rc=$?
  fi
  missing=""
  IFS=';' read -r -a lines <<< "$expect"
  for line in "${lines[@]}"; do
    grep -qxF -- "$line" "$dir/run.log" || missing="$missing [$line]"
  done
  if [ "$rc" -eq 0 ] || [ -n "$missing" ]; then
    echo "fault-cases: $name: NOT CAUGHT by $bench (exit $rc; lines missing:$missing; log $dir/run.log)"
    failed=1
  else
    echo "fault-cases: $name: caught by $bench (exit $rc; ${#lines[@]} expected lines printed)"
  fi
done
if [ "$failed" -ne 0 ]; then
  echo "fault-cases: FAILED"
  exit 1
fi
echo "fault-cases: every patch caught"
