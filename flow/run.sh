#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh      OpenROAD flow of the calibration controller
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
shift || true

# The stock flow is read from $FLOW_HOME and writes only under WORK_HOME.
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  QLC_ROOT="$root" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
