# bh_clkgen: ph1 fall time at the slow corner

## Failure

With 8/16 um phase drivers and a 3/6 um stage ahead of them, the fall of ph1
took 103.8 ps from 90 % to 10 % at the slow corner (ss, 1.14 V, -40 C),
against the 100 ps budget. Each phase line carries the switch pair's phase inputs and 12 fF of
cparasitic for the line to it.

## Cause

The driver NMOS was too weak for that load at the slow corner. Because a wider
driver with the same stage ahead gets a slower input edge, part of the gain
from width is lost, so the driver and its pre-driver have to be sized
together.

## Fix

The drivers were widened to 12/24 um with a 2.5/5 um stage ahead. The fall time
is now within budget at every corner, while the non-overlap stays inside its
window (at least 150 ps at the fast corner, at most 0.6 ns at the slow).

| corner | ph1 fall, 90 to 10 % | non-overlap, ph1 fall to ph2 rise |
|---|---|---|
| typical (tt, 1.20 V, 27 C) | 68.6 ps | 304 ps |
| slow (ss, 1.14 V, -40 C) | 87.9 ps | 414 ps |
| fast (ff, 1.32 V, 85 C) | 52.9 ps | 220 ps |

## Runs

- `signoff sim work/blocks.toml clkgen_edges --corner typical,slow,fast --out build/work/stress/clkgen_edges`: ph1_fall_ps and nonoverlap_ps, with the switch pair's schematic as the load.
- the first sizing: `sed -e 's/^\(XMN\(drv\|cdrv\)[12] .*\) w=12.0u/\1 w=8.0u/' -e 's/^\(XMP\(drv\|cdrv\)[12] .*\) w=24.0u/\1 w=16.0u/' -e 's/^\(XMN\(mid\|cmid\)[12] .*\) w=2.5u/\1 w=3.0u/' -e 's/^\(XMP\(mid\|cmid\)[12] .*\) w=5.0u/\1 w=6.0u/' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_drv8.spice`, then `signoff sim work/stress_blocks.toml clkgen_edges -D clkgen=build/work/stress/trial/clkgen_drv8.spice --corner slow`.
