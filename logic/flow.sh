#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh    Stock flow, corner timing and route check of the decoder
# ------------------------------------------------------------------------------
set -euo pipefail

logic_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$logic_dir")
run_dir=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

fail() { echo "flow.sh: $*" >&2; exit 1; }

for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"

case "$run_dir/" in
    "$logic_dir"/*) fail "the run folder must lie outside logic/" ;;
esac

work=$run_dir/flow
results=$work/results/sky130hd/vglna_decoder/base
reports=$work/reports/sky130hd/vglna_decoder/base
logs=$work/logs/sky130hd/vglna_decoder/base
cell_libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_rules=$PDK_ROOT/sky130A/libs.tech/openlane

# ---- stock flow, synthesis to routed netlist ----
# Every run starts from an empty work folder, so a rerun is judged on its own.
rm -rf "$work" "$run_dir"/vglna_decoder.* "$run_dir"/parasitics.*.log "$run_dir"/timing.*.log
start=$(date +%s)
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$logic_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$run_dir/flow.log" 2>&1 \
    || { tail -n 40 "$run_dir/flow.log" >&2; fail "the stock flow stopped, see $run_dir/flow.log"; }
echo "flow run time: $(( $(date +%s) - start )) s" >&2

for file in "$results/6_final.odb" "$results/6_final.v"; do
    [[ -s "$file" ]] || fail "the flow left no $file"
done

# ---- corner timing, one corner loaded at a time ----
# Slow is timed with the maximum RC rules and fast with the minimum ones.
declare -A corner_lib=(
    [slow]=$cell_libs/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$cell_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
declare -A corner_rc=([slow]=max [fast]=min)
setup_slacks=()
hold_slacks=()

for corner in slow fast; do
    export CORNER=$corner
    export CORNER_LIB=${corner_lib[$corner]}
    export RC_RULES=$rc_rules/rules.openrcx.sky130A.${corner_rc[$corner]}.calibre
    export ODB=$results/6_final.odb
    export NETLIST=$results/6_final.v
    export SDC=$logic_dir/vglna_decoder.sdc
    export SPEF=$run_dir/vglna_decoder.$corner.spef

    openroad -no_init -no_splash -exit -threads 1 "$logic_dir/parasitics.tcl" \
        >"$run_dir/parasitics.$corner.log" 2>&1 \
        || { tail -n 20 "$run_dir/parasitics.$corner.log" >&2; fail "extraction failed at $corner"; }
    sta -no_init -no_splash -exit -threads 1 "$logic_dir/timing.tcl" \
        >"$run_dir/timing.$corner.log" 2>&1 \
        || { tail -n 20 "$run_dir/timing.$corner.log" >&2; fail "timing failed at $corner"; }

    grep -h '^corner ' "$run_dir/parasitics.$corner.log" "$run_dir/timing.$corner.log" >&2
    grep -q '^Found 0 unannotated drivers' "$run_dir/timing.$corner.log" \
        || fail "nets without parasitics at $corner"
    setup=$(sed -n 's/^derated setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$run_dir/timing.$corner.log")
    hold=$(sed -n 's/^derated hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$run_dir/timing.$corner.log")
    [[ -n "$setup" && -n "$hold" ]] || fail "no derated slack in $run_dir/timing.$corner.log"
    setup_slacks+=("$setup")
    hold_slacks+=("$hold")
done

least() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(least "${setup_slacks[@]}")"
echo "hold_slack_ns = $(least "${hold_slacks[@]}")"

# ---- transistor netlist from the routed cells ----
python3 "$logic_dir/netlist.py" "$results/6_final.v" "$run_dir/vglna_decoder.spice" \
    || fail "no SPICE netlist from $results/6_final.v"
if cmp -s "$run_dir/vglna_decoder.spice" "$root/circuit/vglna_decoder.spice"; then
    echo "netlist: $run_dir/vglna_decoder.spice equals circuit/vglna_decoder.spice" >&2
else
    echo "netlist: $run_dir/vglna_decoder.spice differs from circuit/vglna_decoder.spice" >&2
fi

# ---- violations after detailed routing ----
metrics=$logs/5_2_route.json
drc_report=$reports/5_route_drc.rpt
[[ -f "$metrics" ]] || fail "no route metrics in $metrics"
[[ -f "$drc_report" ]] || fail "no route DRC report in $drc_report"
violations=$(python3 - "$metrics" <<'PYTHON'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PYTHON
) || fail "no violation count in $metrics"
listed=$(grep -c 'violation type' "$drc_report" || true)
[[ "$listed" -eq "$violations" ]] || fail "metrics give $violations violations, the report lists $listed"
echo "route_violations = $violations"
