#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh
# Logic testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

out="${SIGNOFF_DIR:-${1:-}}"
if [[ -z "$out" ]]; then
    echo "logic.sh: no output folder, set SIGNOFF_DIR or give one" >&2
    exit 2
fi
mkdir -p "$out"
out="$(cd "$out" && pwd)"
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic.sh: $tool not found" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
# run BENCH: compiles benches/BENCH.sv with the RTL and runs it into BENCH.log
run() {
    local bench="$1"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" \
            "benches/$bench.sv" rtl/crudac_logic.sv > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "logic.sh: $bench does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        tail -n 20 "$out/$bench.log" >&2
        echo "logic.sh: $bench failed in simulation" >&2
        exit 1
    fi
}

# figure BENCH NAME: passes the one line 'NAME = integer' of BENCH.log through
figure() {
    local bench="$1" name="$2" lines
    lines="$(grep -E "^$name = [0-9]+$" "$out/$bench.log" || true)"
    if [[ "$(grep -c . <<< "$lines")" != 1 ]]; then
        tail -n 20 "$out/$bench.log" >&2
        echo "logic.sh: $bench printed no single '$name' line" >&2
        exit 1
    fi
    echo "$lines"
}

run logic_tb
run logic_reset_tb

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
grep -E '^FAIL ' "$out/logic_tb.log" || true
grep -E '^(driven|unknown) inputs' "$out/logic_reset_tb.log" || true

figure logic_tb failures
checks="$(figure logic_tb checks)"
echo "$checks"
if [[ "${checks##* }" -eq 0 ]]; then
    echo "logic.sh: logic_tb made no checks" >&2
    exit 1
fi
figure logic_reset_tb reset_unknowns
