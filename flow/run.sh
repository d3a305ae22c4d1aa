#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${1:?give the work folder, then a target of the flow if not finish}")
target=${2:-finish}
here=$(cd "$(dirname "$0")" && pwd)
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

mkdir -p "$work"
# abc in synthesis needs TMPDIR=/tmp
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$target" > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: make $target failed, see $work/flow.log" >&2
    exit 1
}
