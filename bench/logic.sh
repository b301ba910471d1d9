#!/usr/bin/env bash
# logic: the command bench of rhotick's control logic, with no corner of its own (a Verilog simulation).
# From the project's root, compiles the logic bench (bench/logic_tb.sv) and the reset test (bench/reset_tb.sv)
# with Icarus (iverilog -g2012) around the loop's model (model/rhotick.sv) and the logic (rtl/rhotick_ctrl.sv),
# runs each with vvp in $SIGNOFF_DIR (a temporary folder when it is unset), and echoes what they print.
# Exits non-zero when a tool or a file is missing, a compile or a run fails or times out, or a figure line
# (failures = N, reset_unknowns = N) is missing: none of these is a pass.
set -u -o pipefail

fail() { echo "logic: $*" >&2; exit 1; }

dir=${SIGNOFF_DIR:-}
if [ -z "$dir" ]; then dir=$(mktemp -d "${TMPDIR:-/tmp}/logic.XXXXXX") || fail "no temporary folder"; fi
mkdir -p "$dir" || fail "can't make $dir"

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
sources=(model/rhotick.sv rtl/rhotick_ctrl.sv)
for f in "${sources[@]}" bench/logic_tb.sv bench/reset_tb.sv; do
  [ -f "$f" ] || fail "$f not found (run from the project's root)"
done

# bench top, its file, and the figure that it must print
run() {
  local top=$1 file=$2 figure=$3 log="$dir/$1.log" rc
  iverilog -g2012 -o "$dir/$top.vvp" -s "$top" "${sources[@]}" "$file" >"$dir/$top.compile.log" 2>&1
  rc=$?
  cat "$dir/$top.compile.log"
  [ $rc -eq 0 ] || fail "$top: iverilog failed ($rc)"
  (cd "$dir" && timeout 120 vvp -n "$top.vvp") >"$log" 2>&1
  rc=$?
  cat "$log"
  [ $rc -eq 0 ] || fail "$top: vvp failed or timed out ($rc)"
  [ "$(grep -Ec "^$figure = [0-9]+\$" "$log")" -eq 1 ] || fail "$top: no single line '$figure = N'"
}

run logic_tb bench/logic_tb.sv failures
run reset_tb bench/reset_tb.sv reset_unknowns
