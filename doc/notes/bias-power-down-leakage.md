# bh_bias: leakage in power-down

## Design

In power-down the clamps hold pb and vbp at vdd and nb at vss, so every NMOS
of the core and of the mirror sits off at Vgs = 0 with the full supply across
its channel. Each such path runs through a stack of two off devices instead of
one.

| path | lower device | node between |
|---|---|---|
| MN2 and the start-up kick MS3, through R1 | footer MF (8 um, L = 0.13 um, gate on en) | nf |
| mirror MN3 from vbp | series switch MSW (4 um, L = 0.13 um, gate on en_dd) | vx |

The node between the two devices rises until the upper device sees a negative
Vgs, which cuts its leakage by orders of magnitude. The footer adds about
80 ohm (1.3%) to the core resistance in normal operation.

| corner | reference in power-down (nA) |
|---|---|
| typical | 4.06 |
| slow | 0.27 |
| fast | 34.9 |

The changes made for the device voltages (footer gate on en, MS4) did not raise
it. The cell before them reads 35.6 nA at the fast corner. The whole macro draws
0.94 uA at the fast corner (85 C, 1.32 V), against the specification's
2 uA.

## What failed

The first cut had neither the footer nor the series switch. The long core
devices, chosen for supply rejection, then leaked with the full supply across
a single off channel. In this kit a longer channel has a lower threshold and
leaks more, so they were the worst devices to leave in that state.

## Runs

- `signoff sim work/blocks.toml bias_pdown --corner typical,slow,fast --out build/work/stress/bias_pdown`: idd_na, the reference alone with en low, from a transient.
- the cell before those changes: `sed -e 's/^XMF nf en /XMF nf en_dd /' -e '/^XMS4 /d' -e 's/^\(XMI4 .*\) w=0.5u l=0.13u/\1 w=0.15u l=1u/' build/cells/bh_bias.spice > build/work/stress/trial/bias_previous.spice`, then `signoff sim work/stress_blocks.toml bias_pdown -D bias=build/work/stress/trial/bias_previous.spice --corner fast`.
- `signoff sim signoff/bursthold.toml pdown --corner fast --out build/work/stress/pdown_fast`: idd_ua of the whole macro.
