#!/usr/bin/env bash
# Runs the RTL's own Icarus benches (each self-checking: prints its failures, exits non-zero on
# any): the counter, the Gray crossing, the registers, the searches, lock detection, tracking, the whole
# sequence, the lock, loss-of-lock and tracking cases and the faults of the whole controller, the
# settings registers and a Gray word taken mid-change; then the reset test, which must report 0
# unknown output bits, 0 bits off their reset values and 0 unknown flops; then the planted-bug
# patches of tests/rtl/run_fault_cases.sh, each of which its bench must catch on a copy. Exits non-zero
# when any bench fails, does not compile or does not run. Work files: build/logic/rtl-test/.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/logic/rtl-test"
mkdir -p "$out" || exit 2
cd "$root" || exit 2
command -v iverilog > /dev/null && command -v vvp > /dev/null || {
  echo "rtl-test: iverilog or vvp not found" >&2; exit 2; }
failed=0
for tb in freq_cnt gray_sync regs search lock_det track seq lock_cases faults settings gray_skew; do
  if ! iverilog -g2012 -I tests/rtl -o "$out/$tb.vvp" -c rtl/emilc_ctrl.f "tests/rtl/${tb}_tb.sv" \
      2> "$out/$tb.compile.log"; then
    cat "$out/$tb.compile.log" >&2
    echo "rtl-test: ${tb}_tb: FAIL (compile)"
    failed=1
    continue
  fi
  if vvp -n "$out/$tb.vvp" > "$out/$tb.log" 2>&1; then
    grep -E "^${tb}_tb:" "$out/$tb.log"
    echo "rtl-test: ${tb}_tb: pass"
  else
    cat "$out/$tb.log"
    echo "rtl-test: ${tb}_tb: FAIL"
    failed=1
  fi
done
lines="$(bash tests/rtl/run_reset_test.sh "$out/reset")"
rc=$?
case $rc in
  0) echo "$lines"; echo "rtl-test: reset_tb: pass" ;;
  1) echo "$lines"; echo "rtl-test: reset_tb: FAIL (unknown outputs or wrong reset values)"; failed=1 ;;
  *) echo "rtl-test: reset_tb: FAIL (did not run)"; failed=1 ;;
esac
if bash tests/rtl/run_fault_cases.sh; then
  echo "rtl-test: fault cases: pass"
else
  echo "rtl-test: fault cases: FAIL"
  failed=1
fi
if [ "$failed" -ne 0 ]; then
  echo "rtl-test: FAILED"
  exit 1
fi
echo "rtl-test: all passed"
