#!/usr/bin/env bash
# Route the SAR register through the stock OpenROAD flow: scripts/flow.sh OUT_DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ $# -eq 1 ]] || fail "usage: scripts/flow.sh OUT_DIR"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
for tool in yosys openroad sta klayout; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done

mkdir -p "$1"
out=$(cd "$1" && pwd)
results=$out/results/sky130hd/sar_logic/base
cores=$(( $(nproc) < 2 ? $(nproc) : 2 ))

# Each run starts clean, so a product left by an earlier run can never pass for this one.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

# abc hangs with a long TMPDIR
start=$(date +%s)
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" NUM_CORES=$cores >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow failed, see $out/flow.log"
fi

for product in 6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds; do
    [[ -s $results/$product ]] || fail "the flow left no $product"
done

# typical delays for gate-level runs
# Icarus takes no single-valued VOLTAGE or TEMPERATURE entry, so those lines go.
if ! SAR_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        SAR_RESULTS="$results" SAR_SDF="$results/6_final_tt.sdf" \
        sta -no_init -no_splash -exit "$root/flow/sdf.tcl" >"$out/sdf.log" 2>&1; then
    cat "$out/sdf.log" >&2
    fail "sta could not write the delays"
fi
sed -i '/^ *(VOLTAGE \|^ *(TEMPERATURE /d' "$results/6_final_tt.sdf"
grep -q INTERCONNECT "$results/6_final_tt.sdf" || fail "the delay file holds no wire delays"
echo "flow: routed in $(( $(date +%s) - start )) s into $results"
