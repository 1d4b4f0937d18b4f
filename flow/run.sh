#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the kit}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "missing flow: no Makefile under $FLOW_HOME" >&2
    exit 1
fi

# The flow's steps run one after another, whatever make called this script.
unset MAKEFLAGS MFLAGS

mkdir -p "$work"
work="$(cd "$work" && pwd)"
cd "$work"
# Every run starts afresh: the flow does not see a change of this folder's
# configuration as a reason to rebuild.
for part in logs objects reports results; do
    rm -rf "${part:?}/sky130hd/newkel_seq"
done
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
