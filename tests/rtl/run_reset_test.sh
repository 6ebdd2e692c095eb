#!/usr/bin/env bash
# Icarus reset test of emilc_ctrl (tests/rtl/reset_tb.sv).
# Prints exactly one line on stdout, `reset_unknown_outputs = N`, and exits 0 when the test ran
# (whatever N is: the caller judges N). Exits non-zero, printing no figure, when it could not run:
# iverilog or vvp missing, a compile error, a crash, or output without exactly one figure line.
# Compiler and simulator messages go to stderr. Work files: build/logic/reset/ (or $1).
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="${1:-$root/build/logic/reset}"
mkdir -p "$out" || exit 2
out="$(cd "$out" && pwd)" || exit 2   # absolute, as the compile runs from the project root
cd "$root" || exit 2
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "* reset test: $tool not found" >&2; exit 2; }
done
if ! iverilog -g2012 -o "$out/reset_tb.vvp" -c rtl/emilc_ctrl.f tests/rtl/reset_tb.sv \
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
if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
  cat "$out/run.log" >&2
  echo "* reset test: expected exactly one figure line" >&2
  exit 5
fi
printf '%s\n' "$lines"
