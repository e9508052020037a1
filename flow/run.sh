#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# the flow's own files are only read: make runs in the work folder
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" MASVIF_ROOT="$root" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$work/logs/ihp-sg13g2/masvif_control/base/6_report.log"
