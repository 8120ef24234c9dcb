#!/usr/bin/env bash
# run from the project root
set -euo pipefail

# a fresh folder of its own, in the sign-off run's folder when there is one
work=${SIGNOFF_DIR:-build}/seq_sim
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
sources=(hdl/bh_seq.sv hdl/bh_model.sv)

# the ideal track-and-hold in both modes; the bottom-plate mode has no fitted set, so the first
# mode's file stands in for it
params=hdl/seq_params.txt
plusargs=("+bh_params=$params" "+bh_params_bottom=$params")

for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { echo "seq_sim: $tool not found" >&2; exit 1; }
done
for file in "${sources[@]}" "$params" hdl/bh_seq_tb.sv hdl/bh_seq_reset_tb.sv; do
    [ -r "$file" ] || { echo "seq_sim: $file missing" >&2; exit 1; }
done

# value of "name = N" on the last such line of a log, or a failure when the run printed none
count_of() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "seq_sim: no '$name' line in $log" >&2
        tail -n 20 "$log" >&2
        return 1
    fi
    echo "$value"
}

run() {
    local label=$1 log=$2
    shift 2
    if ! "$@" > "$log" 2>&1; then
        tail -n 30 "$log" >&2
        echo "seq_sim: $label failed" >&2
        exit 1
    fi
}

# icarus
run "icarus build of the bench" "$work/icarus_build.log" \
    iverilog -g2012 -o "$work/bench.vvp" "${sources[@]}" hdl/bh_seq_tb.sv
run "icarus run of the bench" "$work/icarus_bench.log" vvp -n "$work/bench.vvp" "${plusargs[@]}"
icarus_failures=$(count_of failures "$work/icarus_bench.log")
icarus_checks=$(count_of checks "$work/icarus_bench.log")

# verilator; bh_seq carries no timescale of its own
run "verilator build of the bench" "$work/verilator_build.log" \
    verilator --binary --timing --timescale 1fs/1fs --no-sched-zero-delay -j 1 \
    -Mdir "$work/verilator" --top-module bh_seq_tb "${sources[@]}" hdl/bh_seq_tb.sv
run "verilator run of the bench" "$work/verilator_bench.log" "$work/verilator/Vbh_seq_tb" "${plusargs[@]}"
verilator_failures=$(count_of failures "$work/verilator_bench.log")
verilator_checks=$(count_of checks "$work/verilator_bench.log")

# reset test, icarus only, because verilator has no unknown values
run "icarus build of the reset test" "$work/reset_build.log" \
    iverilog -g2012 -o "$work/reset.vvp" "${sources[@]}" hdl/bh_seq_reset_tb.sv
run "icarus run of the reset test" "$work/reset.log" vvp -n "$work/reset.vvp" "${plusargs[@]}"
unknown=$(count_of unknown_outputs "$work/reset.log")
reset_checks=$(count_of checks "$work/reset.log")

for checks in "$icarus_checks" "$verilator_checks" "$reset_checks"; do
    [ "$checks" -gt 0 ] || { echo "seq_sim: a bench made no checks" >&2; exit 1; }
done

# without a parameter set for the bottom-plate mode, the model must stop at that wake-up
refused=1
if vvp -n "$work/bench.vvp" "+bh_params=$params" > "$work/refusal.log" 2>&1 \
    || ! grep -q 'bh_params_bottom' "$work/refusal.log"; then
    refused=0
fi

echo "tools: $(iverilog -V 2>&1 | head -n 1 || true), $(verilator --version)"
grep -h -E '^(FAIL|UNKNOWN) ' "$work/icarus_bench.log" "$work/verilator_bench.log" "$work/reset.log" | head -n 40 || true
echo "icarus bench: $icarus_failures of $icarus_checks checks failed"
echo "verilator bench: $verilator_failures of $verilator_checks checks failed"
echo "icarus reset test: $unknown of $reset_checks output checks unknown"
failures=$((icarus_failures + verilator_failures))
if [ "$refused" -eq 0 ]; then
    echo "icarus bench without +bh_params_bottom: the model ran in the bottom-plate mode (see $work/refusal.log)"
    failures=$((failures + 1))
else
    echo "icarus bench without +bh_params_bottom: stopped at the bottom-plate wake-up"
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"

# Under signoff the rows seq_bench and seq_reset judge the counts, and a command that exits non-zero
# gives them no value, so a planted fault would read as a crash. Only a run of its own fails here.
if [ "$failures" -gt 0 ] || [ "$unknown" -gt 0 ]; then
    echo "seq_sim: $failures failed checks and $unknown unknown outputs" >&2
    [ -n "${SIGNOFF_DIR:-}" ] || exit 1
fi
