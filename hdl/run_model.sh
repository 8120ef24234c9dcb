#!/usr/bin/env bash
set -euo pipefail

usage="usage: $0 [--bottom-plate PARAMS_BOTTOM] icarus|verilator PARAMS SAMPLES BIN OUT"

# the second sampling mode: bottom_plate high from the start, with its own parameter set
bottom=
if [ "${1:-}" = --bottom-plate ]; then
    [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
    bottom=$2
    shift 2
fi
if [ $# -ne 5 ]; then
    echo "$usage" >&2
    exit 2
fi
simulator=$1
params=$2
samples=$3
bin=$4
out=$5

root=$(cd "$(dirname "$0")/.." && pwd)
sources=("$root/hdl/bh_seq.sv" "$root/hdl/bh_model.sv" "$root/hdl/bh_model_tb.sv")

[ -r "$params" ] || { echo "run_model: no parameter file $params" >&2; exit 1; }
[[ "$samples" =~ ^[0-9]+$ && "$bin" =~ ^[0-9]+$ ]] || { echo "run_model: SAMPLES and BIN must be integers" >&2; exit 2; }
mkdir -p "$(dirname "$out")"
out=$(cd "$(dirname "$out")" && pwd)/$(basename "$out")
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
if [ -n "$bottom" ]; then
    [ -r "$bottom" ] || { echo "run_model: no parameter file $bottom" >&2; exit 1; }
    bottom=$(cd "$(dirname "$bottom")" && pwd)/$(basename "$bottom")
fi

# one build folder per record, so runs at several corners can share the tree
tag=$(printf '%s' "$out" | md5sum | cut -c1-12)
build="$root/build/model_sv/$simulator-$tag"
rm -rf "$build"
mkdir -p "$build"
rm -f "$out"

plusargs=("+bh_params=$params" "+samples=$samples" "+bin=$bin" "+out=$out")
if [ -n "$bottom" ]; then
    plusargs+=("+bh_params_bottom=$bottom" "+bottom_plate")
fi
case "$simulator" in
    icarus)
        command -v iverilog >/dev/null || { echo "run_model: iverilog not found" >&2; exit 1; }
        iverilog -g2012 -o "$build/sim.vvp" "${sources[@]}" > "$build/build.log" 2>&1 \
            || { cat "$build/build.log" >&2; echo "run_model: icarus build failed" >&2; exit 1; }
        vvp -n "$build/sim.vvp" "${plusargs[@]}" > "$build/run.log" 2>&1 \
            || { cat "$build/run.log" >&2; echo "run_model: icarus run failed" >&2; exit 1; }
        ;;
    verilator)
        command -v verilator >/dev/null || { echo "run_model: verilator not found" >&2; exit 1; }
        # bh_seq carries no timescale of its own
        verilator --binary --timing --timescale 1fs/1fs --no-sched-zero-delay -j 1 \
            -Mdir "$build/obj" --top-module bh_model_tb "${sources[@]}" > "$build/build.log" 2>&1 \
            || { cat "$build/build.log" >&2; echo "run_model: verilator build failed" >&2; exit 1; }
        "$build/obj/Vbh_model_tb" "${plusargs[@]}" > "$build/run.log" 2>&1 \
            || { cat "$build/run.log" >&2; echo "run_model: verilator run failed" >&2; exit 1; }
        ;;
    *)
        echo "run_model: simulator must be icarus or verilator, not $simulator" >&2
        exit 2
        ;;
esac

if grep -q -i -E 'fatal|error' "$build/run.log"; then
    cat "$build/run.log" >&2
    echo "run_model: the simulation reported an error" >&2
    exit 1
fi
lines=$(grep -c -E '^[0-9]+ [-+0-9.eE]+$' "$out" 2>/dev/null || true)
if [ "$lines" != "$samples" ]; then
    echo "run_model: $out holds ${lines:-0} samples, not $samples" >&2
    exit 1
fi
