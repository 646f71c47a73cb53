#!/usr/bin/env bash
# =============================================================================
# run.sh          stock ORFS flow of the controller
# =============================================================================
set -euo pipefail

flow_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work_home="${1:-$flow_dir/../build/flow/orfs}"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no ORFS Makefile under $FLOW_HOME" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Work home
# -----------------------------------------------------------------------------

mkdir -p "$work_home"
work_home="$(cd "$work_home" && pwd)"
flow_home="$(cd "$FLOW_HOME" && pwd)"
case "$work_home/" in
    "$flow_home"/*) echo "run.sh: work home $work_home lies inside $flow_home" >&2; exit 1 ;;
esac

# Start clean, so a result of an earlier run is never read as this one's.
for part in logs objects reports results; do
    rm -rf "${work_home:?}/$part/sky130hd/kedri_ctrl/base"
done

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_home" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    finish

final="$work_home/results/sky130hd/kedri_ctrl/base/6_final.odb"
[ -s "$final" ] || { echo "run.sh: the flow wrote no $final" >&2; exit 1; }
