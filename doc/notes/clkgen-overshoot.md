# bh_clkgen: Miller overshoot on the phase lines

## Failure

Every phase line overshoots the supply on its falling edge and undershoots
ground on its rising edge. At the fast corner (ff, 1.32 V, 85 C) the line
passes its rail by about 30 mV for a few tens of picoseconds, with the switch
pair and 12 fF of cparasitic on each line. A device in the switch pair whose
gate is driven by a phase line and whose source sits at a rail therefore sees
more than the 1.32 V device limit (the bottom-plate reset device, gate to
source).

## Cause

When the driver input rises, its gate-drain capacitance injects a current into
the output while the PMOS that holds the line at vdd is turning off. The
excursion is roughly that current times the PMOS on-resistance, which does not
depend on the driver width, because both scale with it. It depends on the
input edge rate alone.

## What was tried

Slowing the driver input edge lowers the overshoot but lengthens the fall of
ph1, which is bounded at 100 ps at the slow corner. The stage ahead of the
12/24 um drivers was sized three ways.

| stage ahead (N/P) | switch pair's worst at fast | ph1 fall at slow |
|---|---|---|
| 3/6 um | 1.3518 V | 85.0 ps |
| 2.5/5 um (as kept) | 1.3503 V | 87.9 ps |
| 2/4 um | 1.3478 V | 93.3 ps |

The 2.5/5 um stage was kept as a compromise. The excursion is not removed, and
the stress bench lists it with its device and duration.

## Runs

- as kept: `signoff sim work/stress_blocks.toml stress_clkgen --corner fast` (vmax_core_v) and `signoff sim work/stress_blocks.toml clkgen_edges --corner slow` (ph1_fall_ps).
- 3/6 um: `sed 's/^\(XMN\(mid\|cmid\)[12] .*\) w=2.5u/\1 w=3.0u/; s/^\(XMP\(mid\|cmid\)[12] .*\) w=5.0u/\1 w=6.0u/' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_stage3.spice`, then the same benches with `-D clkgen=build/work/stress/trial/clkgen_stage3.spice`.
- 2/4 um: the same with `w=2.0u` and `w=4.0u` into clkgen_stage2.spice.
