#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/trim/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

mkdir -p "$work"
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/trim/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$@"
