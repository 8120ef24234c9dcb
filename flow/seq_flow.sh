#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/seq}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# yosys-abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

for tool in yosys openroad klayout make; do
    command -v "$tool" > /dev/null || { echo "seq_flow: $tool not found" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "seq_flow: no OpenROAD-flow-scripts in FLOW_HOME" >&2; exit 1; }

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/orfs/config.mk" SEQ_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)

# every run starts from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# the block's abstract for the macro's layout: bh_seq.lef (supply straps and pins, every layer
# that holds a shape obstructed) and a timing model at each corner, beside 6_final.gds
if ! "${orfs[@]}" generate_abstract > "$work/abstract.log" 2>&1; then
    tail -n 20 "$work/abstract.log" >&2
    echo "seq_flow: the abstract failed, see $work/abstract.log" >&2
    exit 1
fi

slow=$("${orfs[@]}" --no-print-directory print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast=$("${orfs[@]}" --no-print-directory print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
results=$work/results/ihp-sg13g2/bh_seq/base
reports=$work/reports/ihp-sg13g2/bh_seq/base

if ! RESULTS_DIR=$results REPORTS_DIR=$reports SEQ_SDC=$root/flow/orfs/constraint.sdc \
     SLOW_LIB_FILES=$slow FAST_LIB_FILES=$fast \
     openroad -no_init -no_splash -exit "$root/flow/orfs/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 20 "$work/report.log" >&2
    echo "seq_flow: final timing and checks failed, see $work/report.log" >&2
    exit 1
fi

# a figure that can't be read fails the run
number='-?[0-9]+(\.[0-9]+)?'
status=0
for name in setup_slack_ns hold_slack_ns violations; do
    line=$(grep -E "^$name = $number\$" "$work/report.log" | tail -n 1 || true)
    if [ -z "$line" ]; then
        echo "seq_flow: no $name in $work/report.log" >&2
        status=1
    else
        echo "$line"
    fi
done
grep -E '^(drc|antenna|unrouted)_count = ' "$work/report.log" | sed 's/_count = /: /' \
    | paste -sd ' ' | sed 's/^/seq_flow: /' >&2
exit $status
