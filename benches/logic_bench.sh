#!/bin/bash
# Logic bench around the link model
set -euo pipefail

bench=build/bin/logic_bench
work=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$work"

# check the tools, the bench and its parameter files
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic_bench: $tool is missing" >&2; exit 1; }
done
[ -x "$bench" ] || { echo "logic_bench: $bench is missing; build it with make first" >&2; exit 1; }
for corner in tt ss ff; do
  [ -f "model/params/$corner.txt" ] || { echo "logic_bench: model/params/$corner.txt is missing" >&2; exit 1; }
done

# Compile and run one Icarus testbench into the work folder
run_tb() {
  local name=$1
  iverilog -g2012 -s "$name" -o "$work/$name.vvp" rtl/*.sv tb/lib/*.sv "tb/$name.sv" 2> "$work/$name.compile.log" || {
    cat "$work/$name.compile.log" >&2
    echo "logic_bench: $name does not compile" >&2
    exit 1
  }
  vvp -n "$work/$name.vvp" > "$work/$name.log" || { cat "$work/$name.log" >&2; echo "logic_bench: $name crashed" >&2; exit 1; }
}

# run the reset test in Icarus
echo "logic_bench: reset test tb/reset_tb.sv in Icarus" >&2
run_tb reset_tb
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_tb.log")
[ -n "$unknown" ] || { echo "logic_bench: reset_tb printed no reset_unknown_outputs" >&2; exit 1; }

# run the directed testbenches, one case each
directed_cases=0
directed_failures=0
for tb in $(ls tb/*_tb.sv | xargs -n1 basename | sed 's/\.sv$//' | grep -v '^reset_tb$'); do
  echo "logic_bench: directed testbench $tb in Icarus" >&2
  run_tb "$tb"
  line=$(grep -E "^$tb: checks = [0-9]+ failures = [0-9]+$" "$work/$tb.log" || true)
  [ -n "$line" ] || { echo "logic_bench: $tb printed no result line" >&2; exit 1; }
  checks=$(echo "$line" | sed 's/.*checks = \([0-9]*\).*/\1/')
  fails=$(echo "$line" | sed 's/.*failures = \([0-9]*\)$/\1/')
  [ "$checks" -gt 0 ] || { echo "logic_bench: $tb made no checks" >&2; exit 1; }
  directed_cases=$((directed_cases + 1))
  if [ "$fails" -gt 0 ]; then
    grep '^FAIL' "$work/$tb.log" >&2 || true
    echo "case $tb: FAIL ($fails of $checks checks)" >&2
    directed_failures=$((directed_failures + 1))
  else
    echo "case $tb: PASS ($checks checks)" >&2
  fi
done

# run the cases on the Verilated logic and the link model
echo "logic_bench: cases on model/params tt, ss and ff" >&2
"$bench" --params-dir model/params > "$work/logic_bench.log" || { cat "$work/logic_bench.log" >&2; exit 1; }
# Show the cases, but not the bench's own figure lines, which the totals below replace
grep -v -e '^failures = ' -e '^cases_run = ' "$work/logic_bench.log" >&2 || true
model_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/logic_bench.log")
model_cases=$(sed -n 's/^cases_run = \([0-9][0-9]*\)$/\1/p' "$work/logic_bench.log")
[ -n "$model_failures" ] && [ -n "$model_cases" ] || { echo "logic_bench: the bench printed no failures or cases_run" >&2; exit 1; }

echo "logic_bench: $model_cases model cases with $model_failures failed, $directed_cases directed testbenches with $directed_failures failed" >&2
echo "failures = $((model_failures + directed_failures))"
echo "cases_run = $((model_cases + directed_cases))"
echo "reset_unknown_outputs = $unknown"
# The CPU time of the children needs the shell's own times, so it is written to a file, not piped
times > "$work/times.txt"
tail -n 1 "$work/times.txt" | awk '{ split($1, usr, "m"); split($2, sys, "m"); printf "cpu_s = %.0f\n", usr[1] * 60 + usr[2] + sys[1] * 60 + sys[2] }'
