#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 1 ]]; then
  echo "usage: flow/run.sh OUT_DIR" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "$1")

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 PDK}"

case "$out/" in
  "$root"/build/?*) ;;
  "$root"/*)
    echo "flow/run.sh: $out is inside the repository; use a folder under build/ or outside it" >&2
    exit 2
    ;;
esac

# The flow skips stages whose results are newer than their inputs, so every run starts afresh.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"

# one core, since the flow runs beside simulations that fill the others
make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES=1 \
  finish 2>&1 | tee "$out/flow.log"
