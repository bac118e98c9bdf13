#!/bin/sh
# Runs the controller through the stock OpenROAD flow into the folder given (default build/flow).
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
shift $(( $# > 0 ? 1 : 0 ))

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

# Two cores at most, because CI runs the flow beside the simulations
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
