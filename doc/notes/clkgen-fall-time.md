# bh_clkgen: ph1 fall time at the slow corner

## Failure

With 8/16 um phase drivers and a 3/6 um stage ahead of them, the fall of ph1 took
102 ps from 90 % to 10 % at the slow corner (ss, 1.14 V, -40 C), against the
100 ps budget. Each phase line was loaded with 150 fF of cap_cmim and 12 fF of
cparasitic, the estimate for the switch pair's phase inputs and the line to it.

## Cause

The driver NMOS was too weak for 160 fF at the slow corner. Because a wider
driver with the same stage ahead gets a slower input edge, part of the gain from
width is lost, so the driver and its pre-driver have to be sized together.

## Fix

The drivers were widened to 12/24 um with a 2.5/5 um stage ahead. The fall time
is now within budget at every corner, while the non-overlap stays inside its
window.

| corner | ph1 fall, 90 to 10 % | non-overlap, ph1 fall to ph2 rise |
|---|---|---|
| typical (tt, 1.20 V, 27 C) | 66 ps | 333 ps |
| slow (ss, 1.14 V, -40 C) | 87 ps | 458 ps |
| fast (ff, 1.32 V, 85 C) | 51 ps | 237 ps |

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; no macro bench prints the phase edges yet.
