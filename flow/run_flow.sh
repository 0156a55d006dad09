#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# with no target, a fresh run from the RTL, otherwise make's targets (print-RESULTS_DIR) on the last run
if [ $# -eq 0 ]; then
    rm -rf "$work"/{logs,objects,reports,results}
    set -- finish
fi
mkdir -p "$work"
cd "$work"

# the stock make lvs fails as installed (its deck can't read a resistor in the cells' CDL), so the flow ends at finish
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/siblna_cal/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "$@"
