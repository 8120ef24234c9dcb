#!/usr/bin/env bash
set -euo pipefail

# The sequencer as the benches simulate it: the routed block of the OpenROAD flow
# (flow/seq_flow.sh, in FOLDER), written out as a SPICE subcircuit of the kit's cells with its
# clock buffers, tie cells and fill cells. The build runs it with FOLDER build/flow/seq, whose
# results/ihp-sg13g2/bh_seq/base holds the block's 6_final.gds and bh_seq.lef for the layout.
# Without FOLDER the flow runs beside OUT, so a trial netlist leaves the build's flow alone.
#
# Trial netlists only: SEQ_DONT_USE adds cell patterns to the flow's DONT_USE_CELLS, and
# SEQ_TALL_STACKS=1 allows the cells with three or more devices in series again
# (flow/orfs/config.mk reads both).

out=${1:?usage: flow/seq_netlist.sh OUT [FOLDER]}
root=$(cd "$(dirname "$0")/.." && pwd)
work=${2:-${out%.spice}_flow}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

mkdir -p "$(dirname "$out")"
# the flow prints its slack and violations; a flow that fails or whose figures can't be read
# writes no netlist
bash "$root/flow/seq_flow.sh" "$work"
python3 "$root/flow/seq_spice.py" "$work/results/ihp-sg13g2/bh_seq/base/6_final_pg.v" "$kit" "$out"
