#!/usr/bin/env bash
# ============================================================================
# decoder_flow.sh    decoder through the kit's OpenROAD flow
# ============================================================================

set -u
set -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

work=${SIGNOFF_DIR:-build/decoder_flow}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)

# Flow and kit
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "decoder_flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib
    if [ ! -f "$liberty" ]; then
        echo "decoder_flow: no Liberty file $liberty" >&2
        exit 1
    fi
done

# Synthesis to final report
# Results of an earlier run are removed, because the flow does not track
# changes to its configuration. The flow's own LVS target fails as installed
# and is not run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
log=$work/flow.log
if ! make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" \
        finish > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "decoder_flow: a flow step failed, see $log" >&2
    exit 1
fi

# Figures
stage=ihp-sg13g2/decoder/base
if ! python3 scripts/flow_figures.py \
        --finish "$work/reports/$stage/6_finish.rpt" \
        --route-log "$work/logs/$stage/5_2_route.log" \
        --drc "$work/reports/$stage/5_route_drc.rpt"; then
    echo "decoder_flow: the flow's reports could not be read" >&2
    exit 1
fi
