#!/usr/bin/env bash
# Dolmen read logic through the stock OpenROAD flow
#   flow/run.sh RUN_FOLDER [TARGET...]    (default target: finish)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
shift $(( $# > 0 ? 1 : 0 ))
targets=("${@:-finish}")

# Keep every output in the run folder, away from the kit's flow
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
  "$(cd "$FLOW_HOME" && pwd)"/*) echo "run.sh: run folder $run lies inside FLOW_HOME" >&2; exit 2 ;;
esac

cd "$run"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-2}" "${targets[@]}"
