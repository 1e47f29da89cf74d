#!/usr/bin/env bash
# usage: flow/run.sh BUILD_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh BUILD_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export NUM_CORES=${NUM_CORES:-$(nproc)}
export TMPDIR=/tmp

# tools that write into their working folder do so in the build folder, never in the flow's own tree
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="$NUM_CORES" finish
