#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts run of ag_search: flow/run.sh FOLDER [TARGET...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh FOLDER [TARGET...]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${NUM_CORES:=2}"

# ORFS writes a few files into its working directory, so it runs from the work folder
cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" NUM_CORES="$NUM_CORES" "$@"
