#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# testbench.sh    Decoder's self-checking and power-up tests in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

logic_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=${1:-${SIGNOFF_DIR:-}}
[[ -n "$run_dir" ]] || { echo "testbench.sh: give a run folder or set SIGNOFF_DIR" >&2; exit 2; }
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "testbench.sh: missing tool: $tool" >&2; exit 2; }
done

# ---- compile and run one test ----
# A test that finds a fault exits 1 after printing its count, so the status
# alone does not fail the script. A count that can't be read does.
run_test() {
    local name=$1 figure=$2 status=0 value
    iverilog -g2012 -Wall -o "$run_dir/$name.vvp" \
        "$logic_dir/$name.sv" "$logic_dir/vglna_decoder.sv" \
        >"$run_dir/$name.compile.log" 2>&1 \
        || { cat "$run_dir/$name.compile.log" >&2; echo "testbench.sh: $name did not compile" >&2; exit 1; }
    vvp -n "$run_dir/$name.vvp" >"$run_dir/$name.log" 2>&1 || status=$?
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$run_dir/$name.log")
    if [[ $(grep -c "^$figure = " "$run_dir/$name.log") -ne 1 || -z "$value" ]]; then
        cat "$run_dir/$name.log" >&2
        echo "testbench.sh: no '$figure' in $name's log" >&2
        exit 1
    fi
    if (( (status != 0) != (value != 0) )); then
        cat "$run_dir/$name.log" >&2
        echo "testbench.sh: $name exited $status with $figure = $value" >&2
        exit 1
    fi
    echo "$figure = $value"
}

run_test vglna_decoder_tb failures
run_test vglna_decoder_powerup_tb unknown_outputs
