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

# run the reset test in Icarus
echo "logic_bench: reset test tb/reset_tb.sv in Icarus" >&2
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" rtl/*.sv tb/reset_tb.sv 2> "$work/reset_tb.compile.log" || {
  cat "$work/reset_tb.compile.log" >&2
  echo "logic_bench: reset_tb does not compile" >&2
  exit 1
}
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" || { cat "$work/reset_tb.log" >&2; exit 1; }
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_tb.log")
[ -n "$unknown" ] || { echo "logic_bench: reset_tb printed no reset_unknown_outputs" >&2; exit 1; }

# run the cases on the Verilated logic and the link model
echo "logic_bench: cases on model/params tt, ss and ff" >&2
"$bench" --params-dir model/params | tee "$work/logic_bench.log"
grep -q '^cases_run = ' "$work/logic_bench.log" || { echo "logic_bench: the bench printed no cases_run" >&2; exit 1; }
echo "reset_unknown_outputs = $unknown"
