#!/bin/sh
# Controller through the kit's stock OpenROAD flow (ORFS), from an empty build/flow, then the
# flow's figures (felsic_ion.flow). Exits non-zero on any failure.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# Two threads: the machine is shared
if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, log in build/flow/flow.log" >&2
  exit 1
fi

cd "$root"
exec python3 -m felsic_ion.flow "$work"
