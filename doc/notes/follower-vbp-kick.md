# bh_follower: single-ended steps disturb vbp

## What failed

A 0.4 V step on one follower input alone left that output about 6 mV short of
its final value after 12.5 ns, with a tail of about 20 ns. The settling target
is 0.1 mV within the 12.5 ns hold.

## Cause

The output couples into vbp through the Cgd of the lower current-source
device (400 um wide, about 0.16 pF). vbp carries about 3.8 pF of current-source
gate and is held only by the diode in bh_bias, so a 0.4 V output step moves vbp
by about 12 mV. The current of both followers then recovers with the time
constant of that diode.

## Resolution

No circuit change was made. With a differential input of constant common mode
the two outputs move in opposite directions, their kicks on vbp cancel, and
what is left is common mode. The differential output settles a 0.4 V step per
side to 0.1 mV in 5.2 ns (typical), 7.4 ns (slow) and 3.6 ns (fast). A
common-mode step at the input, or a large mismatch between the two current
sources, would show the tail. A bypass capacitor on vbp was not added because
it would slow the reference start by the same ratio.

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; the function and dynamic benches of the macro show the settled result.
