#!/usr/bin/env bash
# Controller flow run

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log

# Check the tools and kits
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/runtime" "$work/home"
chmod 700 "$work/runtime"
cd "$work"

# Run on at most 3 cores, with abc's files in a short TMPDIR
cores=$(nproc)
cores=$(( cores > 3 ? 3 : cores ))
export TMPDIR=/tmp

# Keep the settings that KLayout and Qt write inside the work folder
export HOME=$work/home
export XDG_RUNTIME_DIR=$work/runtime
export WORK_HOME=$work
export FLOW_VARIANT=base
export NUM_CORES=$cores
export DESIGN_CONFIG=$root/flow/config.mk

# Let the flow pick its own Python, whatever the caller's PYTHON_EXE
unset PYTHON_EXE

# Run each stage of the stock flow
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage started"
    if ! make -f "$FLOW_HOME/Makefile" "$stage" >> "$log" 2>&1; then
        echo "flow: $stage failed, see build/flow/flow.log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
done
echo "flow: finished in $(( $(date +%s) - start )) s"

# Print the figures from the flow's reports
python3 "$root/flow/figures.py" "$work"
