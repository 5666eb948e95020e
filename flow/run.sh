#!/bin/sh
set -e

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$project/build/flow}" && cd "${1:-$project/build/flow}" && pwd)

# The flow's own LVS fails as installed, so the run stops at the final report.
make -C "$work" -f "$FLOW_HOME/Makefile" \
	DESIGN_CONFIG="$project/flow/config.mk" \
	PROJECT_HOME="$project" \
	WORK_HOME="$work" \
	NUM_CORES=1 \
	finish
