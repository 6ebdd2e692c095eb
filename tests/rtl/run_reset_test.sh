#!/usr/bin/env bash
# Icarus reset test of emilc_ctrl (tests/rtl/reset_tb.sv).
# Prints the figure line `reset_unknown_outputs = N` and the comment lines `* reset_wrong_values =
# M` and `* reset_unknown_flops = K` on stdout (output bits unknown at any check; known bits off
# their reset values while rst_n is low; flops of the design, by hierarchical name, holding an
# unknown bit at any check, each also named on a `* unknown flop:` line). The list of flops is
# written from the RTL by tests/rtl/reset_flops.py. Exit status: 0 when the test ran and
# N = M = K = 0; 1 when it ran and any is not 0 (the lines printed); 2 or more, printing no
# figure, when it could not run: iverilog, vvp or python3 missing, the flop list not written, a
# compile error, a crash, or output without exactly one of each line. Compiler and simulator
# messages go to stderr. Work files: build/logic/reset/ (or $1).
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${1:-$root/build/logic/reset}"
mkdir -p "$out" || exit 2
out="$(cd "$out" && pwd)" || exit 2   # absolute, as the compile runs from the project root
cd "$root" || exit 2
for tool in iverilog vvp python3; do
  command -v "$tool" > /dev/null || { echo "* reset test: $tool not found" >&2; exit 2; }
done
if ! python3 tests/rtl/reset_flops.py rtl/emilc_ctrl.f "$out/reset_flops.svh"; then
  echo "* reset test: the list of flops could not be written" >&2
  exit 6
fi
if ! iverilog -g2012 -I tests/rtl -I "$out" -o "$out/reset_tb.vvp" -c rtl/emilc_ctrl.f tests/rtl/reset_tb.sv \
    2> "$out/compile.log"; then
  cat "$out/compile.log" >&2
  echo "* reset test: compile failed" >&2
  exit 3
fi
if ! vvp -n "$out/reset_tb.vvp" > "$out/run.log" 2>&1; then
  cat "$out/run.log" >&2
  echo "* reset test: simulation failed" >&2
  exit 4
fi
lines="$(grep -E '^reset_unknown_outputs = [0-9]+$' "$out/run.log")"
wrong="$(grep -E '^\* reset_wrong_values = [0-9]+$' "$out/run.log")"
flops="$(grep -E '^\* reset_unknown_flops = [0-9]+$' "$out/run.log")"
if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$wrong" | grep -c .)" -ne 1 ] \
    || [ "$(printf '%s\n' "$flops" | grep -c .)" -ne 1 ]; then
  cat "$out/run.log" >&2
  echo "* reset test: expected exactly one figure line, one reset-value line and one flop line" >&2
  exit 5
fi
grep -E '^\* unknown flop: ' "$out/run.log"
printf '%s\n%s\n%s\n' "$lines" "$wrong" "$flops"
if [ "$lines" != "reset_unknown_outputs = 0" ] || [ "$wrong" != "* reset_wrong_values = 0" ] \
    || [ "$flops" != "* reset_unknown_flops = 0" ]; then
  exit 1
fi
exit 0
