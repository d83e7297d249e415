#!/usr/bin/env bash
# Sequencer through the stock ORFS flow for sky130hd, then its figures from the flow's own reports
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# One thread: the block is small, and the machine is shared with the benches.
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        SEQ_ROOT="$root" NUM_CORES=1 "$@" >> "$work/flow.log" 2>&1
}
if ! flow finish || ! flow drc; then
    tail -30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# The benches simulate cells/seq.spice, so it must still be this synthesis typed out.
python3 "$root/cells/seq_spice.py" "$work/results/sky130hd/seq/base/1_2_yosys.v" > "$work/seq.spice"
if [[ ${1:-} == --write-netlist ]]; then
    cp "$work/seq.spice" "$root/cells/seq.spice"
fi
if ! cmp -s "$work/seq.spice" "$root/cells/seq.spice"; then
    echo "cells/seq.spice is not the flow's synthesis of rtl/seq.sv: run make seq-netlist" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work"
