# bh_clkgen layout: phase edges after extraction

## What was seen

The drawn clock generator was simulated with the clkgen_edges bench, on the
schematic (which no longer carries wire loads) and on the extracted layout,
with the drawn bh_core as the load in both. The budget figures moved as
follows.

| figure | corner | schematic | extracted | budget |
|---|---|---|---|---|
| ph1_fall_ps | typical | 69.0 | 75.3 | at most 100 |
| ph1_fall_ps | slow | 88.2 | 98.1 | at most 100 |
| ph1_fall_ps | fast | 53.2 | 57.5 | at most 100 |
| nonoverlap_ps | slow | 399.3 | 412.6 | at most 600 |
| nonoverlap_track_ps | slow | 437.1 | 440.5 | at most 600 |
| nonoverlap_ps | fast | 214.4 | 212.6 | at least 150 |
| nonoverlap_track_ps | fast | 230.7 | 226.0 | at least 150 |

The fall of ph1 at the slow corner keeps 1.9 ps of its budget. The
non-overlap barely moved, because the latch nodes and the feedback lines
extract small (x1 and x2 1.8 fF, ph1_fb and ph2_fb 1.3 fF, each stack node
0.75 fF, clkg 3.0 fF and clkg_b 4.6 fF).

## Cause

The wiring inside the cell adds 6.4 fF to ph1 (driver bar, trunk and the
column to the bottom edge) and 4.2 fF to mid1, the driver's input, on top of
the 12 fF route and the core's phase input that the bench already carries.
ph1_b carries 12.8 fF, because its trunk crosses the cell to the delay stage
beside the other latch, and 2.9 fF of that is to ph2_b on the next track. Its
edges slowed from 49 to 64 ps at the slow corner, which does not enter the
budget.

## With the fingers merged

The table above simulates Magic's netlist, in which every finger is a device
of its own and carries the outer fringe capacitance that the kit's model gives
a whole device (doc/notes/extraction-parallel-fingers.md). With each group of
fingers merged, as every bench now runs it, the slow corner gives 86.4 ps for
the fall of ph1, 383.0 ps of non-overlap at the hold entry and 409.0 ps at the
track entry, and the fast corner 198.0 and 210.6 ps (`signoff run
signoff/core.toml`, bench clkgen_edges). benches/core_phases.inc takes its
edges from that slow run.

## Runs

- `signoff run work/draw_bh_clkgen.toml --only drc,lvs,pex`, with the net
  capacitances summed from build/signoff/draw_bh_clkgen/netlists/bh_clkgen.spice.
- `signoff sim work/draw_bh_clkgen.toml clkgen_edges --corner NAME --out build/work/clkgen/ext_NAME`
  and the same with `--schematic --out build/work/clkgen/sch_NAME`, for typical, slow and fast.
