# bh_clkgen: lead of ph1e over ph1

## Design

In the second mode ph1e must fall 100 to 250 ps before ph1 at every corner
and crossing. ph1 is six stages from clk (the clock gate, clkg, the latch, pre,
mid and the driver), 295 ps at typical on the drawn cell. ph1e is taken from
clk as well, so the lead is the delay of the stages that ph1e skips, and it
scales with the corner the way the generator's own delays do (a factor of
about 2.15 from ff, 1.32 V, -40 C to slow).

| path | stages from clk |
|---|---|
| ph1 | clock gate nand, clkg, latch nand, pre1, mid1, drv1 |
| ph1e | early inverter (2/2.5 um), drive nand (32 um stack, 24 um pmos) |

With a factor of 2.15 the lead must lie between 100 and 116 ps at ff, 1.32 V,
-40 C, the fastest crossing.

| corner | lead | return after ph1 | ph1e fall, 90 to 10 % |
|---|---|---|---|
| typical | 170.7 ps | 560.9 ps | 59.4 ps |
| slow | 238.4 ps | 764.8 ps | 73.6 ps |
| fast | 120.2 ps | 398.5 ps | 47.5 ps |
| ss, 1.32 V, -40 C | 167.7 ps | 536.9 ps | 53.8 ps |
| ff, 1.14 V, 85 C | 151.8 ps | 506.1 ps | 58.3 ps |
| ff, 1.32 V, -40 C | 110.4 ps | 370.4 ps | 41.7 ps |
| ss, bcs passives | 237.5 ps | 762.5 ps | 71.6 ps |
| ff, wcs passives | 120.4 ps | 399.9 ps | 48.7 ps |

The figures are the drawn cell's, with a stand-in load on ph1e (two 40 um
gates and 40 fF) before the core was redrawn. With the redrawn core as the load
and ph1e's line at the other phase lines' 12 fF, the lead grows by 6 to 9 ps,
because the core's switches load ph1e less than the stand-in:

| corner | lead | return after ph1 |
|---|---|---|
| typical | 177.3 ps | 555.3 ps |
| slow | 247.0 ps | 757.8 ps |
| fast | 125.0 ps | 394.6 ps |
| ss, 1.32 V, -40 C | 174.1 ps | 531.5 ps |
| ff, 1.14 V, 85 C | 157.7 ps | 501.2 ps |
| ff, 1.32 V, -40 C | 114.8 ps | 366.7 ps |
| ss, bcs passives | 245.1 ps | 756.7 ps |
| ff, wcs passives | 125.7 ps | 395.4 ps |

The corners are from `signoff run signoff/bursthold.toml` (bench clkgen_edges),
the crossings from `signoff sim work/blocks.toml clkgen_edges --corner
ss_high_cold,ff_low_hot,ff_high_cold,ss_bcs_passives,ff_wcs_passives`. The slow
corner keeps 3 ps from the 250 ps bound, and with every phase line at its
drawn 2 fF in place of 12 fF the slow lead is 246.7 ps.

## What failed

The first paths put four stages between clk and ph1e (an inverter, a nand with
the enable, and two inverters into the 220 fF load), so that every stage had a
like stage in ph1. However they were sized, the lead stayed short, and so did
that of two other paths. Each row is the schematic.

| path | typical | ff, 1.32 V, -40 C | slow |
|---|---|---|---|
| nand on clkg_b, two inverters (1 um nand) | 22.3 ps | | |
| early inverter, nand with early on the lower nmos, two inverters (0.5/6, 8, 2/20, 20/40 um) | 145.8 ps | 97.0 ps | 195.3 ps |
| nor of clk and the enable, one inverter (8 um pmos stack, 16/32 um) | 150.4 ps | | |

Four stages from a 4 um input to 220 fF have a gain of about three each, and
the clk edge itself (50 ps through 50 ohm) adds 25 ps before the first stage.
With early on the lower nmos of the nand, where the stack node is driven, the
four-stage path took no less than 145 ps at typical, and every widening loaded
the stage ahead of it. The nor path was as slow, because its output rises
through two pmos in series into the driver's gates. A nand with early on its
upper nmos reached 168.5 ps, but its stack node was kicked to 1.58 V at the
fast corner (see the note on the stack nodes of the ph1e path).

The two-stage path was then sized on the schematic, with a 3.5 um early pmos,
to 166.1 ps at typical, 110.3 ps at ff, 1.32 V, -40 C and 225.6 ps at slow.
The drawn cell gave 186.7 ps at typical and 260.3 ps at slow, over the window.

## Cause

The kit's transistor model adds an estimate of the gate overlap and fringe
capacitance of each finger while pre_layout is 1, as in the schematic, and
drops it in the extracted netlist, whose wires carry their own. The ph1e path
is mostly the 32 um stack and the 24 um pmos, so the estimate weighs more on it
than on the ph1 path. With pre_layout=0 on the early and drive devices alone,
the schematic's lead at typical rose from 144.2 to 175.3 ps, against 167.5 ps
on the drawn cell with the same sizes.

## Fix

The early pmos is 2.5 um, sized on the drawn cell. The schematic now reads
10 to 35 ps less than the drawn cell, and misses the window at ff, 1.32 V,
-40 C by 0.4 ps (99.6 ps). The drawn cell is what every bench simulates.

| corner | schematic | drawn cell |
|---|---|---|
| typical | 149.4 ps | 170.7 ps |
| slow | 203.3 ps | 238.4 ps |
| fast | 109.1 ps | 120.2 ps |
| ff, 1.32 V, -40 C | 99.6 ps | 110.4 ps |

## Runs

- drawn cell: `signoff sim signoff/core.toml clkgen_edges --corner typical --out build/sim/ext_typical` (also `slow`, `fast`), and `signoff sim work/blocks.toml clkgen_edges --corner ss_high_cold,ff_low_hot,ff_high_cold,ss_bcs_passives,ff_wcs_passives -j 2 --out build/sim/crossings`.
- schematic: `signoff sim work/blocks.toml clkgen_edges -D clkgen_layout= -D clkgen_extracted= --corner typical,slow,fast -j 2 --out build/sim/sch_corners`, and the same with the five crossings.
- the trial paths and pre_layout: the netlist with its ph1e devices replaced by those in the table, or with `pre_layout=0` added to the lines of MNearly, MPearly and the five drive devices, passed with `-D clkgen=FILE` to the schematic run.
