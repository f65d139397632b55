#!/usr/bin/env bash
# ============================================================================
# centroid.sh    centroid figures of the drawn loop's matched groups
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

# Exit status 1 only reports a figure over 5 nm, which the row judges; any
# other failure (no file, a missing group) stops the bench.
python3 layout/centroid_check.py build/gds/calibration_loop.gds
status=$?
[ "$status" -le 1 ] || exit "$status"
