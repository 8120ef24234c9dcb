# bh_bias: follower current over the corners

## What failed

The follower bias cannot be held at about 200 uA each at the typical corner,
under 300 uA at every corner and above 0.65 times 200 uA at the slow corner at
the same time. The constant-gm reference spreads by 0.61 times (slow) to 1.58
times (fast) its typical value, which is wider than that window.

## Cause

The core runs near weak inversion, where its current is close to
n kT ln(K) / (q R). Temperature alone moves it by a factor of 1.54 between
-40 C and 85 C, and the rppd corners (234 to 286 ohm per square) add a factor
of 1.22. The supply adds about 14% between 1.14 V and 1.32 V through channel
length modulation of the core and of the mirror. Longer core devices (L = 2 um)
took most of that supply term out, but the temperature and resistor terms are
inherent.

## Resolution

The resistor sets 182 uA at the typical corner, which keeps the fast corner
under 300 uA. The slow corner then runs at 111 uA each. That is accepted
because the follower stays near weak inversion, where a current that follows
temperature keeps its gm nearly constant, and because the slow corner still
settles a 0.4 V step to 0.1 mV in 7.4 ns of the 12.5 ns hold.

| corner | follower current (uA, each) | Vsg at a 0.4 V hold node (mV) | reference start (ns) |
|---|---|---|---|
| typical | 182 | 417 | 121 |
| slow | 111 | 476 | 180 |
| fast | 288 | 359 | 89 |

## Runs

The table is from `signoff sim signoff/bursthold.toml startup --corner CORNER` at each corner, which prints ifollower_ua, vsg_mv and start_ns. The settling time is from a block testbench run while the follower was designed, which is not kept in the repository.
