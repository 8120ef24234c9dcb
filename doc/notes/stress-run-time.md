# Stress bench: run time

## Design

The stress bench simulates 2.5 us of the whole macro, with the sequencer as
kit transistors and the core as extracted. Two settings set its run time.

- Saved nodes. measure.stress reads only the nodes that a MOS terminal touches,
  so the deck saves exactly those (292 of them) and no device-internal node. The
  extracted core keeps the schematic's net names (bottom, control, gate, pull
  and top of each half), so the list is the same for the schematic and the
  extraction. It is written by `python3 -m measure.stress --save-for RUN.sp`
  from the deck that signoff composed, and must be written again whenever a
  cell gains, loses or renames a node. A node that is missing from the list
  stops the measurement with "node ... was not saved", so a stale list fails
  and is never read as a pass.
- Time step. With `.tran 20p 2.5u` ngspice took its largest step equal to
  tstep, so the run took 20 ps steps through 2.5 us whether anything moved or
  not. The bench bounds the step at 100 ps (the parameter step_bound) and
  leaves the edges to the truncation-error control.

The measurement prints one line for each device and pin pair that passes the
limit, with its worst excursion and the number of others, because the fast
corner has over 400 000 excursions in all.

## Step bound against a 20 ps step

Both runs used the same cells, composed at the same moment, at the typical
corner.

| figure | 100 ps bound | 20 ps bound | change |
|---|---|---|---|
| vmax_v | 1.5144 | 1.5216 | 0.48% |
| vmax_core_v | 1.2399 | 1.2397 | 0.02% |
| vmax_follower_v | 1.1116 | 1.1117 | 0.01% |
| vmax_bias_v | 1.2159 | 1.2171 | 0.10% |
| vmax_clkgen_v | 1.2969 | 1.2964 | 0.04% |
| vmax_seq_v | 1.5144 | 1.5216 | 0.48% |
| excursions | 386 | 386 | |
| minutes (wall, one core, machine shared) | 5.3 | 13.8 | |

Every figure moved by less than 0.5%, inside the 2% that the comparison
allows, so the 100 ps bound is kept.

## Run time of the bench as kept

| corner | minutes (wall, one core, machine shared) |
|---|---|
| typical | 5.3 |
| slow | 5.0 |
| fast | 5.5 |

## Runs

- 100 ps bound: `signoff sim signoff/bursthold.toml stress --corner typical --out build/work/stress/full_typical` (also `slow` and `fast` into full_slow and full_fast)
- 20 ps bound: `signoff sim signoff/bursthold.toml stress --corner typical --at step_bound=20p --out build/work/stress/full_typical_20p`
