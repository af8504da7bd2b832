#!/usr/bin/env bash
# ==============================================================================
# sar_reset.sh -- Icarus run of the SAR reset test
# ==============================================================================
set -euo pipefail

if [ "$#" -ne 1 ]; then
    echo "usage: bench/logic/sar_reset.sh FOLDER" >&2
    exit 2
fi
root="$(cd "$(dirname "$0")/../.." && pwd)"
folder="$1"
mkdir -p "$folder"

fail() {
    echo "sar_reset: $1" >&2
    exit 1
}

# Compile
iverilog -g2012 -s sar_reset_tb -o "$folder/sar_reset.vvp" \
    "$root/bench/logic/sar_reset_tb.sv" "$root/rtl/sar.sv" > "$folder/iverilog.log" 2>&1 \
    || { cat "$folder/iverilog.log" >&2; fail "iverilog failed; see $folder/iverilog.log"; }

# Simulate
(cd "$folder" && vvp -n sar_reset.vvp > vvp.log 2>&1) \
    || { cat "$folder/vvp.log" >&2; fail "vvp failed; see $folder/vvp.log"; }

# Figure
grep -q '\$finish called' "$folder/vvp.log" || fail "the testbench never reached \$finish; see $folder/vvp.log"
figure="$(grep -E '^unknown_outputs = [0-9]+$' "$folder/vvp.log" || true)"
[ "$(printf '%s' "$figure" | grep -c .)" -eq 1 ] || fail "no single unknown_outputs line in $folder/vvp.log"
cat "$folder/vvp.log"
