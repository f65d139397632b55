#!/usr/bin/env bash
# ============================================================================
# centroid.sh    centroid figures of the drawn loop's matched groups
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

# Netlist under sign-off
# The figures belong to the GDS that this netlist was extracted from, so the
# bench first checks that the netlist holds the drawn cell.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    if ! grep -qi '^\.subckt calibration_loop ' "$SIGNOFF_NETLIST"; then
        echo "centroid: no calibration_loop subcircuit in $SIGNOFF_NETLIST" >&2
        exit 2
    fi
    echo "netlist_mos = $(grep -ci 'sg13_lv_[np]mos' "$SIGNOFF_NETLIST")"
fi

# Centroids
# Exit status 1 only reports a figure over 5 nm, which the row judges; any
# other failure (no file, a missing group) stops the bench.
python3 layout/centroid_check.py build/gds/calibration_loop.gds
status=$?
[ "$status" -le 1 ] || exit "$status"
