# bh_follower: single-ended steps disturb vbp

## What failed

A 0.4 V step on one follower input alone leaves that output 5.3 mV short of
its final value 12.5 ns after the step at the typical corner. The settling
target is 0.1 mV within the 12.5 ns hold.

## Cause

The output couples into vbp through the gate-drain capacitance of the lower
current-source device (400 um wide). vbp carries the gates of all four
current-source devices and is held only by the diode stack in bh_bias, so a
0.4 V output step moves vbp by 13 to 15 mV. The current of both followers
then recovers with the time constant of that diode.

| corner | vbp kick (mV) | single output, error at 12.5 ns (mV) | differential, settling to 0.1 mV (ns) |
|---|---|---|---|
| typical | 14.1 | 5.3 | 5.1 |
| slow | 15.0 | 6.1 | 7.3 |
| fast | 13.1 | 4.2 | 3.6 |

## Resolution

No circuit change was made. With a differential input of constant common mode
the two outputs move in opposite directions, their kicks on vbp cancel, and
what is left is common mode. The differential output settles a 0.4 V step per
side to 0.1 mV well inside the hold at every corner (table). A common-mode
step at the input, or a large mismatch between the two current sources, would
show the error of the single output. A bypass capacitor on vbp was not added
because it would slow the reference start by the same ratio.

## Runs

- `signoff sim work/blocks.toml follower_step --corner typical,slow,fast --out build/work/stress/follower_step`: vbp_kick_mv, out_p_error_mv and diff_settle_ns. The differential step is at 400 ns, the step of hp alone at 700 ns.
