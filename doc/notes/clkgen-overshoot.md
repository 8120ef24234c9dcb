# bh_clkgen: Miller overshoot on the phase lines

## Failure

Every phase line overshoots the supply on its falling edge and undershoots
ground on its rising edge. At the fast corner (ff, 1.32 V, 85 C) ph1 reaches
1.344 V and ph1_b 1.346 V for a few tens of picoseconds, with 150 fF of
cap_cmim and 12 fF of cparasitic on each line. A device in the switch pair
whose gate is driven by a phase line and whose source sits at a rail can
therefore see more than the 1.32 V device limit.

## Cause

When the driver input rises, its gate-drain capacitance injects a current into
the output while the PMOS that holds the line at vdd is turning off. The
excursion is roughly that current times the PMOS on-resistance, which does not
depend on the driver width, because both scale with it. It depends on the
input edge rate alone.

## What was tried

Slowing the driver input edge lowers the overshoot but lengthens the fall of
ph1, which is bounded at 100 ps at the slow corner.

| drivers (N/P) | stage ahead (N/P) | overshoot at fast | ph1 fall at slow |
|---|---|---|---|
| 12/24 um | 3/6 um | 25 mV | 83 ps |
| 12/24 um | 2.5/5 um | 24 mV | 87 ps |
| 12/24 um | 2/4 um | 22 mV | 94 ps |
| 14/28 um | 1.5/3 um | 19 mV | 104 ps |

The 2.5/5 um stage was kept as a compromise. The excursion is not removed, so
the stress bench must list it with its device and duration.

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; the stress bench of the macro lists the excursions that remain.
