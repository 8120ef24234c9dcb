# bh_follower: noise above its budget

## What failed

The follower's differential noise in hold is 134 to 149 uV at 85 C, against a
budget of 110 to 125 uV. The chain's estimate still meets the specification's
180 uV at every corner, but misses the 140 uV stretch figure.

| corner, 85 C | track at the hold nodes (uV) | follower gain | hold at the outputs (uV) | estimate (uV) |
|---|---|---|---|---|
| typical | 71.8 | 0.983 | 140.6 | 157.3 |
| slow | 68.9 | 0.984 | 133.9 | 150.1 |
| fast | 75.3 | 0.982 | 148.6 | 166.0 |

## Cause

Both the follower and its current-source stack run in weak inversion, where
the drain noise of a device is close to shot noise of its current whatever its
W/L. The current sources therefore add almost as much noise as the followers
themselves. Moving the stack to L = 0.5 um or 0.8 um did not help, because at
these widths it stays in weak inversion. Strong inversion (Vov near 0.2 V)
would cut its share by about three, but the slow corner leaves only about
0.26 V across the stack at the top of the swing.

## Bench hazard

In the hold operating point the hold nodes have no DC path, and leakage alone
floated them well above the input level, most at the slow corner. There this
pushed the current source out of saturation and gave an optimistic figure. The
noise bench now holds each hold node at the input level through a noiseless
100 Mohm resistor, whose pole near 1 kHz lies below the band, and stops if a
hold node is more than 50 mV from the input.

## Runs

The table is from `signoff sim signoff/bursthold.toml noise --corner typical,slow,fast --out build/work/stress/noise`, at 85 C, with the core as extracted.

The 0.26 V across the stack is headroom_mv of `signoff sim work/blocks.toml startup --corner slow` (263.6 mV, output at a 0.4 V hold node).
