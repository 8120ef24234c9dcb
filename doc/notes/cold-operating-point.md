# Operating point at -40 C

## What failed

Every macro bench stopped at the slow corner (ss, 1.14 V, -40 C) before the
transient started. Gmin stepping and source stepping both failed, and ngspice
gave up with "Transient op failed, timestep too small". The same deck converged
at 27 C with either the tt or the ss models, and failed at -40 C with both.

## Cause

In power-down, with the clock low at time zero, many nodes have no DC path
but leakage. They include the hold nodes (the switch and the dummy are off),
the follower outputs (the current sources are off), the foot of the reference
core and the inner nodes of the stacked gates in the sequencer's kit cells.
At -40 C their leakage falls far enough that the Newton iteration no longer
converges. Comparing the operating points found with 10 Gohm and 100 Gohm
shunts showed about 40 such nodes.

## Fix

Setting the hold nodes alone with .ic did not help at ss. Every simulation now
runs with `rshunt=1e11`, which puts 100 Gohm from every node to ground. Source
stepping then converged for the dynamic bench at the slow corner, but not for
the wakeup bench, whose input differs, nor later for the hold_step and
feedthrough benches once the switch was resized. Every transient bench
therefore also ramps the supply from zero over 10 ns, so that the operating
point is found with every node at 0 V, and turns the bias on only after the
ramp. With both, the operating point converges at once at every corner. The
noise bench takes its operating points at 85 C only and keeps a fixed supply.

The shunts add at most about 13 pA a node at 1.32 V, under 30 nA over the
macro's 2000 nodes, so they raise the power-down current slightly and do not
hide any leakage. Their time constant on a 2 pF hold node is 0.2 s, far beyond
the 12.5 ns hold.
