#!/usr/bin/env bash
# Logic checks: lint, synthesis, reset test and the directed testbenches
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
mkdir -p "$out"
sources=(rtl/*.sv)

for tool in verilator yosys iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "rtl: $tool is missing" >&2; exit 1; }
done

# lint
echo "rtl: verilator --lint-only -Wall"
verilator --lint-only -Wall -Irtl "${sources[@]}" --top-module rudi_logic

# Synthesise to generic cells; fail on any latch or problem
echo "rtl: yosys read_slang and synth"
yosys -q -l "$out/yosys.log" -p "read_slang ${sources[*]} --top rudi_logic; \
    hierarchy -check -top rudi_logic; proc; \
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr; \
    synth -top rudi_logic; \
    select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_*; \
    check -assert; stat" >/dev/null
grep -E '^ +[0-9]+ cells$' "$out/yosys.log" | tail -1 | sed 's/^ */rtl: generic cells /'

# Run one Icarus testbench and return its figure lines
run_tb() {
    local name=$1
    iverilog -g2012 -s "$name" -o "$out/$name.vvp" "${sources[@]}" tb/lib/*.sv "tb/$name.sv" 2> "$out/$name.compile.log" || {
        cat "$out/$name.compile.log" >&2
        echo "rtl: $name does not compile" >&2
        exit 1
    }
    vvp -n "$out/$name.vvp" > "$out/$name.log" || { cat "$out/$name.log"; echo "rtl: $name crashed" >&2; exit 1; }
    cat "$out/$name.log"
}

# reset test
run_tb reset_tb
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9]*\)$/\1/p' "$out/reset_tb.log")
[ -n "$unknown" ] || { echo "rtl: reset_tb printed no figure" >&2; exit 1; }

# directed testbenches, each ending with "NAME: checks = C failures = F"
total=0
for tb in $(ls tb/*_tb.sv | xargs -n1 basename | sed 's/\.sv$//' | grep -v '^reset_tb$'); do
    run_tb "$tb"
    line=$(grep -E "^$tb: checks = [0-9]+ failures = [0-9]+$" "$out/$tb.log" || true)
    [ -n "$line" ] || { echo "rtl: $tb printed no result line" >&2; exit 1; }
    checks=$(echo "$line" | sed 's/.*checks = \([0-9]*\).*/\1/')
    fails=$(echo "$line" | sed 's/.*failures = \([0-9]*\)$/\1/')
    [ "$checks" -gt 0 ] || { echo "rtl: $tb made no checks" >&2; exit 1; }
    total=$((total + fails))
done

echo "rtl: reset_unknown_outputs = $unknown, directed failures = $total"
[ "$unknown" -eq 0 ] && [ "$total" -eq 0 ]
