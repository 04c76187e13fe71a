#!/bin/bash
# Logic place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# the stock flow, with every output under build/flow
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$root/build/flow" \
  NUM_CORES=2 \
  "$@"
