#!/usr/bin/env bash
# Deliberate test bugs: each slip below is a one-line edit applied to a copy of
# hdl/ under build/seq_slips/, never to the product, and the sequencer's bench
# and reset test (hdl/seq_sim.sh) are run on that copy. It shows which slips the
# bench catches; it is not part of CI. Run from the project root.
set -euo pipefail

root=$(pwd)
out=$root/build/seq_slips
rm -rf "$out"
mkdir -p "$out"

# name | file | sed expression
slips=(
    "run_at_short|bh_seq.sv|s/RUN_AT = N_REF + N_PRE - 1;/RUN_AT = N_REF + N_PRE - 2;/"
    "ready_at_short|bh_seq.sv|s/READY_AT = N_REF + N_PRE + N_RDY - 1;/READY_AT = N_REF + N_PRE + N_RDY - 2;/"
    "ready_not_reset|bh_seq.sv|/^ *ready   <= 1'b0;/d"
    "rising_edge_flops|bh_seq.sv|s/@(negedge clk or negedge en)/@(posedge clk or negedge en)/"
    "one_synchroniser_flop|bh_seq.sv|s/state\[0\] <= en_meta;/state[0] <= 1'b1;/"
    "ready_from_state1|bh_seq.sv|s/if (state\[2\] \&\& count == COUNT_WIDTH'(READY_AT))/if (state[1] \&\& count == COUNT_WIDTH'(READY_AT))/"
    "mode_every_clock|bh_seq.sv|s/if (en_meta \&\& !state\[0\]) mode <= bottom_plate;/mode <= bottom_plate;/"
    "mode_on_release|bh_seq.sv|s/if (en_meta \&\& !state\[0\]) mode <= bottom_plate;/if (!state[0]) mode <= bottom_plate;/"
    "mode_not_reset|bh_seq.sv|/^ *mode    <= 1'b0;/d"
    "mode_stuck_low|bh_seq.sv|s/if (en_meta \&\& !state\[0\]) mode <= bottom_plate;/if (en_meta \&\& !state[0]) mode <= 1'b0;/"
    "model_no_refusal|bh_model.sv|s/if (bottom_mode === 1'b1 \&\& !has_bottom_set)/if (1'b0)/"
    "model_gain_0p9|seq_params.txt|s/^g1 1$/g1 0.9/"
    "model_gain_minus_1|seq_params.txt|s/^g1 1$/g1 -1/"
    "model_tracks_in_hold|bh_model.sv|s/HOLD:    diff_out = v_held + droop + noise_held;/HOLD:    diff_out = input_at(seconds());/"
)

printf '%-22s %9s %16s\n' slip failures unknown_outputs
for entry in "${slips[@]}"; do
    IFS='|' read -r name file expression <<< "$entry"
    copy=$out/$name
    mkdir -p "$copy"
    cp -r "$root/hdl" "$copy/hdl"
    sed -i "$expression" "$copy/hdl/$file"
    if cmp -s "$root/hdl/$file" "$copy/hdl/$file"; then
        echo "seq_slips: $name changed nothing in $file" >&2
        exit 1
    fi
    # seq_sim exits non-zero on a failed check too, so the counts decide, and a run without them failed
    (cd "$copy" && SIGNOFF_DIR=$copy bash hdl/seq_sim.sh > "$copy/seq_sim.log" 2>&1) || true
    failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$copy/seq_sim.log")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$copy/seq_sim.log")
    if [ -z "$failures" ] || [ -z "$unknown" ]; then
        failures="run failed"
        unknown="-"
    fi
    printf '%-22s %9s %16s\n' "$name" "${failures:-none}" "${unknown:-none}"
done
