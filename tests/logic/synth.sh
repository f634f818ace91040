#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# synth.sh  Yosys synthesis check of lq_ctrl
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."
export TMPDIR=/tmp
log="${1:-/tmp/lq_ctrl_synth.log}"

# No latch, no problem that check finds
yosys -p "read_slang rtl/*.sv --top lq_ctrl; synth -top lq_ctrl; check -assert; \
          select -assert-none t:\$_DLATCH* t:\$dlatch* t:\$_SR_* t:\$sr" > "$log" 2>&1 \
  || { echo "synth: yosys failed, see $log" >&2; exit 1; }

# slang's summary line and ABC's note on a combinational sub-network are no design warnings
warnings=$(grep -i "warning" "$log" \
  | grep -v -e "Build succeeded: 0 errors, 0 warnings" \
            -e "ABC: Warning: The network is combinational" || true)
if [ -n "$warnings" ]; then
  echo "$warnings"
  echo "synth: warnings above, see $log" >&2
  exit 1
fi
grep -A40 "=== lq_ctrl ===" "$log" | grep -E "cells$|_DFF|wires$" | head -12
echo "synth: no warning, no latch ($log)"
