#!/usr/bin/env bash
# Runs the RTL's own Icarus benches (each self-checking: prints its failures, exits non-zero on
# any) and the reset test, which must report 0 unknown output bits. Exits non-zero when any
# bench fails, does not compile or does not run. Work files: build/logic/rtl-test/.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/logic/rtl-test"
mkdir -p "$out" || exit 2
cd "$root" || exit 2
command -v iverilog > /dev/null && command -v vvp > /dev/null || {
  echo "rtl-test: iverilog or vvp not found" >&2; exit 2; }
failed=0
for tb in freq_cnt gray_sync regs seq; do
  if ! iverilog -g2012 -o "$out/$tb.vvp" -c rtl/emilc_ctrl.f "tests/rtl/${tb}_tb.sv" \
      2> "$out/$tb.compile.log"; then
    cat "$out/$tb.compile.log" >&2
    echo "rtl-test: ${tb}_tb: FAIL (compile)"
    failed=1
    continue
  fi
  if vvp -n "$out/$tb.vvp" > "$out/$tb.log" 2>&1; then
    grep -E "^(seq_tb|${tb}_tb):" "$out/$tb.log"
    echo "rtl-test: ${tb}_tb: pass"
  else
    cat "$out/$tb.log"
    echo "rtl-test: ${tb}_tb: FAIL"
    failed=1
  fi
done
if line="$(bash tests/rtl/run_reset_test.sh "$out/reset")"; then
  echo "$line"
  if [ "$line" = "reset_unknown_outputs = 0" ]; then
    echo "rtl-test: reset_tb: pass"
  else
    echo "rtl-test: reset_tb: FAIL (unknown outputs)"
    failed=1
  fi
else
  echo "rtl-test: reset_tb: FAIL (did not run)"
  failed=1
fi
if [ "$failed" -ne 0 ]; then
  echo "rtl-test: FAILED"
  exit 1
fi
echo "rtl-test: all passed"
