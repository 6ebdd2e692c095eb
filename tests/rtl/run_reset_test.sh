#!/usr/bin/env bash
# Icarus reset test of emilc_ctrl (tests/rtl/reset_tb.sv).
# Prints the figure line `reset_unknown_outputs = N` and the comment line `* reset_wrong_values =
# M` on stdout (output bits unknown at any check; known bits off their reset values while rst_n
# is low). Exit status: 0 when the test ran and N = M = 0; 1 when it ran and N or M is not 0 (both
# lines printed); 2 or more, printing no figure, when it could not run: iverilog or vvp missing, a
# compile error, a crash, or output without exactly one of each line. Compiler and simulator
# messages go to stderr. Work files: build/logic/reset/ (or $1).
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${1:-$root/build/logic/reset}"
mkdir -p "$out" || exit 2
out="$(cd "$out" && pwd)" || exit 2   # absolute, as the compile runs from the project root
cd "$root" || exit 2
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "* reset test: $tool not found" >&2; exit 2; }
done
if ! iverilog -g2012 -I tests/rtl -o "$out/reset_tb.vvp" -c rtl/emilc_ctrl.f tests/rtl/reset_tb.sv \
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
if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$wrong" | grep -c .)" -ne 1 ]; then
  cat "$out/run.log" >&2
  echo "* reset test: expected exactly one figure line and one reset-value line" >&2
  exit 5
fi
printf '%s\n%s\n' "$lines" "$wrong"
if [ "$lines" != "reset_unknown_outputs = 0" ] || [ "$wrong" != "* reset_wrong_values = 0" ]; then
  exit 1
fi
exit 0
