#!/usr/bin/env bash
# runs the stock ORFS flow on pll_top to 6_final in the work folder given
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER [TARGET]}" && cd "$1" && pwd)
target=${2:-finish}

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# make starts in the work folder, because some steps write beside their working directory
cd "$work"
exec make --no-print-directory -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=pll NUM_CORES=4 "$target"
