# bh_bias: leakage in power-down

## What failed

The first cut of the reference drew 186 nA from vdd in power-down at the fast
corner (ff, 1.32 V, 85 C), with en low and vbp clamped to vdd. The whole macro
must stay under 2 uA, and the reference was planned at a few nA.

| device | role | leakage (nA) |
|---|---|---|
| MN2 (16 um, L = 2 um) | degenerated core NMOS | 133 |
| MN3 (4 um, L = 2 um) | mirror to vbp | 34 |
| MS3 (1 um, L = 0.5 um) | start-up kick | 13 |

## Cause

The clamps hold pb and vbp at vdd and nb at vss, so each of these NMOS sits
off at Vgs = 0 with the full supply across it. In this kit a longer channel has
a lower threshold and leaks more, so the long core devices chosen for supply
rejection are the worst ones to leave in that state.

## Fix

A footer (MF, 8 um at 0.13 um, gate on en) is placed under the core resistor,
and the start-up kick device returns to the same node. A series switch (MSW,
gate on en) is placed between vbp and MN3. Each leakage path now runs through
two off devices, and the node between them rises until the upper device sees
a negative Vgs. The footer adds about 80 ohm (1.3%) to the core resistance in
normal operation.

| corner | reference in power-down (nA) |
|---|---|
| typical | 0.9 |
| fast | 18 |

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; the pdown bench of the macro reads 0.87 uA for the whole macro at the fast corner (`signoff sim signoff/bursthold.toml pdown --corner fast`).
