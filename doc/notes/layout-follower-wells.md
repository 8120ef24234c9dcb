# bh_follower layout: n-wells and their junctions

## Design

MA and MB share four rows of 40 fingers, with stripes in the order vdd, mid,
out, mid, so that every row holds 20 fingers of each. The rows sit in one
n-well on vdd. MF is one row of 48 fingers in its own n-well on out, below
them, with a ptap1 row on vss between the two wells. Each well has an ntap1
at both ends of its rows, to stay within the 20 um of LU.a, and each tap
lies 1.3 um inside its well, so that its nBuLay square falls inside the
nBuLay that the DRC deck derives under a wide well (NBL.a). MF's gate bar
lies inside its well. An extraction with the bar outside the well gave
C(in, vss) of 6.92 fF instead of 4.87 fF, because Magic counts poly over the
well as coupling to the well's net.

The wells are drawn by layout/bh_follower.py, which prints their sizes on
every run.

| well | net | size | area | perimeter |
|---|---|---|---|---|
| MF | out | 38.74 um by 6.80 um | 263.43 um2 | 91.08 um |
| MA and MB | vdd | 34.10 um by 30.06 um | 1025.05 um2 | 128.32 um |

## Junction on the output

Neither the PSP model nor the extraction carries a well's junction to the
substrate. The MF well's junction loads out, and it is computed as for the
core's boost well (benches/wells.inc), from the kit's ddnwpsub model
(doutcaparea_mod at xd = 0):

C(V) = cj A / (1 + V/vj)^mj + cjsw P / (1 + V/php)^mjsw

| reverse bias V | area (fF) | perimeter (fF) | total (fF) |
|---|---|---|---|
| 0 | 18.47 | 42.93 | 61.40 |
| 0.4 | 13.63 | 37.37 | 51.01 |
| 0.6 | 12.42 | 35.55 | 47.97 |
| 0.8 | 11.52 | 34.06 | 45.59 |
| 1.0 | 10.82 | 32.83 | 43.65 |

In follower_step and startup the output settles between 0.37 V (hold node at
0 V, fast) and 0.88 V (hold node at 0.4 V, slow), where the junction is
51.5 fF and 44.8 fF. From 0.6 V to 1.0 V of reverse bias it is 48.0 fF to
43.7 fF. The perimeter term is the larger one, because the well is long and
narrow. The well on vdd adds 88 fF at 1.0 V and 85 fF at 1.2 V to vdd, which
is an AC ground.

A copy of benches/follower_step.sp with 46 fF more on each output, run on the
extracted cell at each corner, gave diff_settle_ns of 5.44 (typical), 7.78
(slow) and 3.80 (fast), against 5.27, 7.53 and 3.68 without it.

## Extracted capacitance

From `signoff run work/draw_bh_follower.toml --only drc,lvs,pex`
(build/signoff/draw_bh_follower/netlists/bh_follower.spice):

| pair | fF |
|---|---|
| in, out | 14.33 |
| in, vss | 4.87 |
| in, vbp | 0.063 |
| in, vdd | 0.010 |
| out, vss | 26.66 |
| out, vdd | 22.17 |
| out, vbp | 7.06 |
| out, mid | 33.01 |

The coupling from in to vss is almost all between MF's gate fingers and its
drain stripes in Metal1. On out, the largest parts are the Metal1 stripes of
the two rows beside their neighbours.

## In the benches

The benches first carried the junction as the kit's ddnwpsub on a 38.74 um by
6.80 um well, on each output. In the boost-capacitor fault's copy of the model
bench (`signoff run signoff/bursthold.toml`, faults), the noise deck's
operating point at typical stopped with 'timestep too small' on that diode
(dsub_mod, which has a 500 kohm series resistance), so the fault's run gave no
figure. A fixed 48 fF, the junction at 0.6 V of reverse bias, now stands on
each output (benches/wells.inc). Every sample is read at the end of the hold,
once the output has settled, so the junction's change of 6.7 fF over the
output's range moves only the settling, which the follower_step row bounds.
