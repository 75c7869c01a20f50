#!/usr/bin/env bash
# sar_logic testbench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work_dir=${SIGNOFF_DIR:-$root/build/sar_logic}
mkdir -p "$work_dir"
log="$work_dir/tb_sar_logic.log"

fail() {
    echo "sar_logic: $*" >&2
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog is not on PATH"
command -v vvp >/dev/null || fail "vvp is not on PATH"

# The testbench goes first so that sar_logic inherits its timescale.
if ! iverilog -g2012 -o "$work_dir/tb_sar_logic.vvp" \
        "$root/rtl/tb_sar_logic.sv" "$root/rtl/sar_logic.sv" >"$work_dir/compile.log" 2>&1; then
    cat "$work_dir/compile.log" >&2
    fail "compilation failed"
fi

status=0
timeout 600 vvp -n "$work_dir/tb_sar_logic.vvp" >"$log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
    tail -n 20 "$log" >&2
    fail "simulation failed with status $status"
fi

# Each figure must appear once, as an integer, or the run is void.
for figure in failures unknown_outputs; do
    lines=$(grep -E "^$figure = [0-9]+$" "$log" || true)
    [[ $(grep -c . <<<"$lines") -eq 1 && -n $lines ]] || { tail -n 20 "$log" >&2; fail "no single $figure figure in $log"; }
    echo "$lines"
done
