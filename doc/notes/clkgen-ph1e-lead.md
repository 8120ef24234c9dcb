# bh_clkgen: lead of ph1e over ph1

## Design

In the second mode ph1e must fall 100 to 250 ps before ph1 at every corner
and crossing. ph1 is six stages from clk (the clock gate, clkg, the latch, pre,
mid and the driver), 289 ps at typical. ph1e is taken from clk as well, so the
lead is the delay of the stages that ph1e skips, and it scales with the corner
the way the generator's own delays do (a factor of about 2.0 from ff, 1.32 V,
-40 C to slow).

| path | stages from clk |
|---|---|
| ph1 | clock gate nand, clkg, latch nand, pre1, mid1, drv1 |
| ph1e (kept) | early inverter (2/3.5 um), drive nand (32 um stack, 24 um pmos) |

With a factor of 2.0 the lead must lie between 100 and 125 ps at ff, 1.32 V,
-40 C, the fastest crossing, so the typical lead has to be near 165 ps.

## What failed

The first paths put four stages between clk and ph1e (an inverter, a nand with
the enable, and two inverters into the 220 fF load), so that every stage had a
like stage in ph1. However they were sized, the lead stayed short, and so did
that of two other paths.

| path | typical | ff, 1.32 V, -40 C | slow |
|---|---|---|---|
| nand on clkg_b, two inverters (1 um nand) | 22.3 ps | | |
| early inverter, nand with early on the lower nmos, two inverters (0.5/6, 8, 2/20, 20/40 um) | 145.8 ps | 97.0 ps | 195.3 ps |
| nor of clk and the enable, one inverter (8 um pmos stack, 16/32 um) | 150.4 ps | | |
| two stages, kept | 166.1 ps | 110.3 ps | 225.6 ps |

## Cause

Four stages from a 4 um input to 220 fF have a gain of about three each, and
the clk edge itself (50 ps through 50 ohm) adds 25 ps before the first stage.
With early on the lower nmos of the nand, where the stack node is driven, the
four-stage path took no less than 145 ps at typical, and every widening loaded
the stage ahead of it. The nor path was as slow, because its output rises
through two pmos in series into the driver's gates.

A nand with early on its upper nmos reached 168.5 ps, but its stack node was
kicked to 1.58 V at the fast corner (see the note on the stack nodes of the
ph1e path).

## Fix

ph1e is two stages from clk: an inverter and a nand driver whose upper nmos
takes armed. The lead is the clock gate, clkg, latch and pre stages less the
slower nand driver. The 3.5 um pmos of the early inverter sets it.

| corner | lead | return after ph1 | ph1e fall, 90 to 10 % |
|---|---|---|---|
| typical | 166.1 ps | 663.3 ps | 73.9 ps |
| slow | 225.6 ps | 893.8 ps | 97.2 ps |
| fast | 120.0 ps | 489.5 ps | 56.9 ps |
| ff, 1.32 V, -40 C | 110.3 ps | 449.8 ps | 51.4 ps |
| ss with bcs passives | 224.5 ps | 891.1 ps | 94.8 ps |

The fall of ph1e is as slow as that of ph1 at slow, because the driver's input
comes from a 3.5 um pmos. A faster early edge moves the lead above 250 ps at
slow.

## Runs

- kept, on the schematic: `signoff sim work/blocks.toml clkgen_edges -D clkgen_layout= -D clkgen_extracted= --corner typical,slow,fast -j 2 --out build/sim/sch_corners`, and the same with `--corner ss_high_cold,ff_low_hot,ff_high_cold,ss_bcs_passives,ff_wcs_passives --out build/sim/crossings_sch`.
- the trial paths: the kept netlist with its ph1e devices replaced by those in the table, passed with `-D clkgen=FILE` to the same bench (ph1e_lead_ps).
