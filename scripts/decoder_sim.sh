#!/usr/bin/env bash
# ============================================================================
# decoder_sim.sh    self-checking decoder testbench run
# ============================================================================

set -u
set -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1
image="$work/decoder_tb.vvp"
log="$work/decoder_sim.log"

# Compile
# The testbench goes first, because its timescale carries over to the RTL.
if ! iverilog -g2012 -Wall -Wno-timescale -s decoder_tb -o "$image" \
        logic/decoder_tb.sv logic/decoder.sv; then
    echo "decoder_sim: compilation failed" >&2
    exit 1
fi

# Simulate
if ! vvp -n "$image" | tee "$log"; then
    echo "decoder_sim: simulation failed" >&2
    exit 1
fi

# Figure lines
# Their values are left to the caller. Only a missing line is an error here.
for figure in failures unknown_after_reset; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "decoder_sim: no '$figure' line in $log" >&2
        exit 1
    fi
done
