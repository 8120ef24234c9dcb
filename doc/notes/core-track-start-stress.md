# bh_core: device voltage at the start of track

## What failed

The first cut of the bootstrapped switch kept every device at or under 1.32 V
through track, hold entry and recharge, but not at the start of track. At the
fast corner (ff, 1.32 V, 85 C) the largest excursion is about 1.36 V and lasts
under 100 ps, just after ph1 rises. It appears on the recharge PMOS (Mcharge),
the top-plate PMOS pair (Mboost, Mrelease) and the cascode of the gate
pull-down (Mcascode). The typical and slow corners stay under 1.30 V.

## Cause

At the end of recharge the top plate sits at vdd and the switch gate at vss,
so Mcharge, Mboost and Mrelease already carry exactly vdd. When track starts,
the boost capacitor is floating, because the bottom-plate reset has opened and
Mtrack has not yet connected the bottom plate to the input. The floating
network (top plate, bottom plate, gate, pull node) has only a few tens of fF
to ground, so any charge moved onto it shifts it by 0.1 to 0.2 V. The charge
comes from three places: the channel charge of Mpulldown and Mreset as they
turn off, the kick on the control node, and the gate charge that Mboost draws
from the capacitor before Mtrack conducts. A dip pushes the gate below vss
(Mcharge and Mcascode over vdd), and an overshoot pushes the top plate above
vdd while the gate is still at vss (Mboost and Mrelease over vdd).

An earlier version pulled the control node to the bottom plate through an
NMOS gated by ph1 with a cascode at vdd. The bottom plate dipped 0.2 V below
vss at the start of track, so those devices saw 1.56 V at the fast corner.

## Fix so far

The control node is now kicked low through a small cap_cmim (Ckick) from ph1_b,
and held at the bottom plate by Mcontrol once the gate is up. Mrelease is long
and narrow, so the kick does not drag the top plate with it. A cap_cmim from
ph1 to the bottom plate (Ccomp) returns most of the injected charge. This
brought the fast-corner excursion from 1.56 V to about 1.36 V. A larger Ccomp
overshoots the other way.

## Still open

The excursion is about 40 mV over the limit at the fast corner. Because the
recharge state leaves exactly vdd across three devices, every track-start
disturbance shows up as overstress, whatever its sign. Candidate fixes are a
small clamp that holds the bottom plate at vss until Mtrack conducts, or a
recharge that stops a few tens of mV short of vdd across the top plate and
the gate, checked against the hold droop at the fast corner. The stress bench
of the macro is the figure of record.

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; the stress bench of the macro is the figure of record.
