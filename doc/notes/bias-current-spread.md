# bh_bias: follower current over the corners

## What failed

The follower bias cannot be held at about 200 uA each at the typical corner,
under 300 uA at every corner and above 0.65 times 200 uA at the slow corner at
the same time. The constant-gm reference spreads from 0.61 times (slow) to
1.58 times (fast) its typical value, which is wider than that window.

## Cause

The core runs near weak inversion, where its current is close to
n kT ln(K) / (q R). The current therefore follows absolute temperature between
-40 C and 85 C, and the rppd sheet resistance of the kit adds its own corner
spread. Longer core devices (L = 2 um) take most of the supply dependence out
through lower channel-length modulation, but the temperature and resistor
terms are inherent to the reference.

## Resolution

The resistor sets 182 uA at the typical corner, which keeps the fast corner
under 300 uA. The slow corner then runs at 111 uA each. That is accepted
because the follower stays near weak inversion, where a current that follows
temperature keeps its gm nearly constant, and because the slow corner still
settles a full-scale differential step to 0.1 mV in 7.3 ns of the 12.5 ns hold.

| corner | follower current (uA, each) | Vsg at a 0.4 V hold node (mV) | reference start (ns) | differential settling to 0.1 mV (ns) |
|---|---|---|---|---|
| typical | 182.4 | 417 | 174.2 | 5.1 |
| slow | 111.1 | 476 | 249.7 | 7.3 |
| fast | 288.1 | 359 | 127.7 | 3.6 |

## Runs

- `signoff sim work/blocks.toml startup --corner typical,slow,fast --out build/work/stress/startup`: ifollower_ua, vsg_mv and start_ns.
- `signoff sim work/blocks.toml follower_step --corner typical,slow,fast --out build/work/stress/follower_step`: diff_settle_ns (hp from 0 to 0.4 V and hn from 0.4 to 0 V through 50 ohm).
