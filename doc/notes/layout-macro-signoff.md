# bursthold layout: sign-off of the whole macro

signoff/macro.toml (kind analog) lists the cell bursthold alone. Its layout is
the whole macro as layout/bursthold.py draws it from the leaf GDS files and the
flow's routed block, its LVS schematic is build/macro/bursthold.spice
(spice/bursthold.spice over the leaf netlists and the routed sequencer,
assembled by layout/macro.mk), and its LEF is the one the script writes. The
configuration includes signoff/macro.limits.toml, which sets the kind, the kit
and the three corners.

## Netlist

`make macro` (part of `make all`) runs `signoff extract work/draw_macro.toml
bursthold` on the drawn macro, which that configuration lists without
`extracted`, and layout/reduce.py merges the parallel fingers as in the leaf
cells (doc/notes/extraction-parallel-fingers.md). The result,
build/reduced/bursthold.spice, is the cell's `extracted`. It is flat, so the
wires between the blocks and the sequencer's kit cells are in it as drawn.

| netlist | MOS devices | capacitors |
|---|---|---|
| build/extracted/bursthold.spice | 1175 fingers | 3282 |
| build/reduced/bursthold.spice | 633 devices | 3282 |

(These counts are from the sequencer with a buffer on en; without it, 1171
fingers into 629 devices.)

## Bench

benches/macro_function.sp runs one transient from enable with a full-scale
8.75 MHz sine (7 cycles in 32 samples at 40 MS/s). measure.samples fits the
32 held samples from 774.9 ns and prints fit_err_mv, which the row
macro_function holds to 4 mV at every corner. The same run prints two wake-up
figures: ready_ns, the rise of ready, and settle_ns, from enable to the first
held sample from which the output stays within 1 mV of the fitted sine carried
back to the first clock. The deck computes settle_ns itself and stops with an
error when the last samples are still off the sine. settle_ns is read on the
hold instants, so it moves in steps of 25 ns.

benches/macro_extracted.inc holds the supply, the clock, enable and input
sources with their resistances, and the loads (1 pF of cap_cmim on each output,
20 fF on ready), as benches/macro_fixture.inc has them. It adds only the n-well
junctions that the extraction leaves out (benches/wells.inc): the boost wells on
xanalog_xcore_top_p and xanalog_xcore_top_n, and the follower wells on the
outputs. No wire estimate is added.

## Results

`signoff run signoff/macro.toml`, started by .ci/run beside the other two
configurations on a clean clone, ended in SIGNOFF PASS with DRC, LVS, the
extraction, the LEF check, the row and the fault. The macro is 41 185 um2.
With the routed sequencer's en unbuffered, its extraction has 1171 MOS fingers,
merged into 629 devices.

| corner | fit_err_mv | ready_ns | settle_ns | run (min) |
|---|---|---|---|---|
| typical | 0.0515 | 613.0 | 579.9 | 8.9 |
| slow | 0.0537 | 613.2 | 579.9 | 8.9 |
| fast | 0.1006 | 612.9 | 579.9 | 8.1 |

The runs shared the machine with the other configurations; alone, with four
runs at once, they took 5.2 to 5.7 minutes before the sequencer's change.

## Planted fault

tests/faults/macro_vbp_one_follower.patch moves the vbp riser of layout/bursthold.py
out of the loop over the followers, so only the follower on hn reaches vbp and
the one on hp keeps its current-source gate open. Its build remakes only
build/macro/bursthold.gds, and LVS refuses it (328 nets in the layout against
327 in the schematic, the hp follower's gate net unmatched).
