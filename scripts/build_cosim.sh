#!/usr/bin/env bash
# Build the Verilator library of the SAR register that d_cosim loads
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out_dir="$root/build/cosim"
work_dir="$out_dir/work"
library="$out_dir/sar_cosim.so"
sources=("$root/rtl/sar_logic.sv" "$root/rtl/sar_cosim.sv")

fail() {
    echo "build_cosim: $*" >&2
    exit 1
}

for source in "${sources[@]}"; do
    [[ -f $source ]] || fail "missing $source"
done
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
command -v verilator >/dev/null || fail "verilator is not on PATH"

# vlnggen refuses to run beside a header left by an earlier failure, so every
# build starts from an empty folder.
rm -rf "$work_dir" "$library"
mkdir -p "$work_dir"
cd "$work_dir"

# vlnggen exits with status 0 even when Verilator fails, so the log is kept and
# the library itself is the test of success. -Wall makes lint warnings fatal.
if ! ngspice vlnggen -- -Wall --top-module sar_cosim "${sources[@]}" >build.log 2>&1; then
    cat build.log >&2
    fail "ngspice vlnggen failed"
fi

# vlnggen names its output after a .v source, and we have only .sv sources,
# so it writes a bare ".so"; whatever single library it made is taken.
mapfile -t built < <(find . -maxdepth 1 -type f -name '*.so')
if [[ ${#built[@]} -ne 1 ]]; then
    cat build.log >&2
    fail "expected one shared library from vlnggen, found ${#built[@]}"
fi
mv "${built[0]}" "$library"

# port order check
headers=$(find . -name outputs.h -path '*obj_dir*' -printf '%h\n' | head -n 1)
[[ -n $headers ]] || fail "vlnggen left no port headers"
grep -q 'VL_DATA(8,in,3,0)' "$headers/inputs.h" || fail "input vector is not in[3:0]"
grep -q 'VL_DATA(,out,30,0)' "$headers/outputs.h" || fail "output vector is not out[30:0]"
[[ $(grep -c VL_DATA "$headers/inputs.h") -eq 1 && $(grep -c VL_DATA "$headers/outputs.h") -eq 1 ]] \
    || fail "the co-simulated top must have one input and one output vector"

echo "built $library"
