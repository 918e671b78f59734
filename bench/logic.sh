#!/usr/bin/env bash
# ============================================================================
# logic.sh   Icarus bench of almtic_logic around the model
# ============================================================================
set -euo pipefail

cells="${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
out="${SIGNOFF_DIR:?}"

# another parameter file and plusargs serve the bench's own tests
params="${1:-tests/cases/logic_params.txt}"
shift || true
log="$out/tb_almtic_logic.log"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s tb_almtic_logic -o "$out/tb_almtic_logic.vvp" \
    tests/rtl/tb_almtic_logic.sv model/almtic_model.sv rtl/sar_ctrl.sv rtl/almtic_logic.sv \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
if ! vvp -n "$out/tb_almtic_logic.vvp" +params="$params" "$@" > "$log"; then
    tail -n 20 "$log" >&2
    exit 1
fi

# Both figures come from the one summary at the end of the run. A run that
# stopped early has none, and fails here.
failures=$(grep -cE '^failures = [0-9]+$' "$log" || true)
unknowns=$(grep -cE '^reset_unknowns = [0-9]+$' "$log" || true)
if [ "$failures" != 1 ] || [ "$unknowns" != 1 ]; then
    tail -n 20 "$log" >&2
    echo "logic.sh: no summary in $log" >&2
    exit 1
fi
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$log"
