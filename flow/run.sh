#!/usr/bin/env bash
# The kit's stock OpenROAD flow on rtl/, from synthesis to the final report, in build/flow.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work="${AREASTROBE_FLOW_WORK:-$root/build/flow}"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" AREASTROBE_ROOT="$root" WORK_HOME="$work" "$@"
