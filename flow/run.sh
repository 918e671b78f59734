#!/usr/bin/env bash
# ============================================================================
# run.sh   Stock OpenROAD flow of the SAR logic and its figures
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(realpath -m "${1:-$root/build/flow}")"
work="$out/orfs"

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp
export ALMTIC_ROOT="$root"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

if ! make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-2}" finish drc > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "run.sh: the flow failed, see $out/flow.log" >&2
    exit 1
fi

python3 "$root/scripts/flow_figures.py" "$work/reports/sky130hd/almtic_logic/base"
