#!/usr/bin/env bash
# lubiq_seq through the stock OpenROAD flow: flow/run.sh BUILD_FOLDER [TARGET ...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh BUILD_FOLDER [TARGET ...]" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
build=$(cd "$1" && pwd)
shift

# The flow writes wherever WORK_HOME points and extraction writes into the
# working folder, so both are kept out of the installed flow.
flow_home=$(cd "$FLOW_HOME" && pwd)
case "$build/" in
  "$flow_home"/*) echo "flow/run.sh: $build lies inside FLOW_HOME" >&2; exit 2 ;;
esac

cd "$build"
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/lubiq_seq/config.mk" \
  WORK_HOME="$build" NUM_CORES=2 "${@:-finish}"
