# bh_clkgen: inner nodes of the NAND stacks

## Design

The clock gate (clk and run) and the two latch gates (clkg and ph2_fb, clkg_b
and ph1_fb) are two-input NANDs. Each has a small PMOS (0.5 um) from vdd to the
node between its two NMOS, with its gate on the lower NMOS's input.

| node | lower input | pull-up |
|---|---|---|
| gate_mid | run | MPgatem |
| latch1_mid | ph2_fb | MPlatch1m |
| latch2_mid | ph1_fb | MPlatch2m |

While the lower NMOS is off, the node is held at vdd instead of floating, so
it switches as a CMOS node.

## What failed

Without the pull-ups the node floated whenever the lower NMOS was off. When
that device turned off while the upper one was already off, its gate edge
pulled the floating node below vss through the gate-drain capacitance, and
leakage alone brought it back. The upper NMOS then saw more than the supply
from drain to source.

| cell | typical | slow | fast | non-overlap at slow |
|---|---|---|---|---|
| without the pull-ups | 1.4099 V (MNlatch2a) | 1.3736 V (MNlatch2a) | 1.5076 V (MNlatch2a) | 398 ps |
| as kept | 1.2988 V (MNlatch2b) | 1.2657 V (MNlatch1b) | 1.4023 V (MNlatch1b) | 414 ps |

The figure is vmax_clkgen_v of the stress_clkgen bench, each the drain-source
voltage of the device named. As kept, the worst at typical and slow is on the
lower latch NMOS when its node is pushed above vdd by the rising feedback edge,
a CMOS edge (see the note on edge overshoot at 1.32 V). The pull-ups lengthen
the non-overlap gap at the slow corner by 15 ps.

At the fast corner every small node of the generator overshoots its rail by
50 to 85 mV, and what was tried there is in the note on edge overshoot at
1.32 V.

## Runs

- as kept: `signoff sim work/stress_blocks.toml stress_clkgen --corner typical` (also `slow`, `fast`), and `signoff sim work/stress_blocks.toml clkgen_edges --corner slow` for nonoverlap_ps.
- without the pull-ups: `sed '/^XMP\(gatem\|latch1m\|latch2m\) /d' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_nopullup.spice`, then the same two benches with `-D clkgen=build/work/stress/trial/clkgen_nopullup.spice`.
