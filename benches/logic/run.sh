#!/usr/bin/env bash
#----------------------------------------------------------------------
# run.sh  logic testbench and reset test in Icarus
#----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "run.sh: give a work folder or set SIGNOFF_DIR" >&2; exit 2; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The typical file has equal ring periods, so the unequal one is run too,
# where a count stored under the wrong cell would show. The slow file holds
# the all-cells ring near 154 MHz, and the last one the bare ring at 1 GHz.
cases=("$root/tests/cases/model_typ_params.txt" "$root/tests/cases/model_mixed_params.txt"
       "$root/tests/cases/model_slow_ring_params.txt" "$root/tests/cases/model_ring_1ghz_params.txt")
rtl=("$root"/rtl/*.sv)
for file in "${cases[@]}" "$root/model/allot_model.sv" "${rtl[@]}"; do
    [ -f "$file" ] || { echo "run.sh: missing $file" >&2; exit 1; }
done
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done

# compile
iverilog -g2012 -o "$work/allot_ctrl_tb.vvp" -s allot_ctrl_tb \
    "${rtl[@]}" "$root/model/allot_model.sv" "$root/benches/logic/allot_ctrl_tb.sv"
iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb \
    "${rtl[@]}" "$root/benches/logic/reset_tb.sv"

# simulate
cd "$work"
simulate() {
    local log=$1
    shift
    if ! vvp -n "$@" > "$log" 2>&1; then
        cat "$log"
        echo "run.sh: vvp $* failed" >&2
        exit 1
    fi
}

logs=()
for params in "${cases[@]}"; do
    log=allot_ctrl_tb_$(basename "$params" .txt).log
    simulate "$log" allot_ctrl_tb.vvp +params="$params"
    logs+=("$log")
done
simulate reset_tb.log reset_tb.vvp

# Each run must print its figure exactly once, so a bench that stopped
# early fails here instead of passing silently.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "run.sh: $log does not hold one line of $name" >&2
        return 1
    fi
    echo "${lines#*= }"
}

failures=0
for log in "${logs[@]}"; do
    echo "== $log"
    grep -vE '^failures = ' "$log" || true
    count=$(figure failures "$log")
    failures=$((failures + count))
done
echo "== reset_tb.log"
grep -vE '^reset_unknowns = ' reset_tb.log || true
unknowns=$(figure reset_unknowns reset_tb.log)

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
