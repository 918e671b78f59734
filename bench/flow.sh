#!/usr/bin/env bash
# ============================================================================
# flow.sh   OpenROAD flow bench of the SAR logic
# ============================================================================
set -euo pipefail

bash flow/run.sh "${SIGNOFF_DIR:?}/flow"
