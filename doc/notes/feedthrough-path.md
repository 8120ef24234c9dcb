# bh_core: where the hold-mode feedthrough comes from

## What was found

The plan put the feedthrough of an off switch at about -72 dB, from a
drain-source capacitance near 0.5 fF against the 2 pF hold capacitor, with
the cross-coupled dummies cancelling it down to mismatch. With the first-cut
10 um switch, the feedthrough bench read -117 dB at typical, and with the
dummies wired straight (each dummy on the same input as its switch) it read
-135 dB, lower still. Neither figure behaves like a drain-source capacitance.

| case, first-cut 10 um switch | typical (dB) |
|---|---|
| dummies crossed, six mismatch samples | -117.3 to -117.0 |
| dummies wired straight, no mismatch | -135.4 |
| dummy gates tied to their sources, no mismatch | -52.2 |

The first row is from `signoff sim signoff/bursthold.toml feedthrough --corner
typical`; the other two are the same command on a copy of the project with
bh_core.sch changed, and `--samples 0`. With the 8 um switch, the worst of the
six samples is -121.0 dB at typical, -115.1 dB at slow and -112.6 dB at fast,
from the `signoff run` of `.ci/run`, and the fault with the dummy gates on
their sources reads -56.4 dB at slow and -45.7 dB at fast (the fast figure
with the 10 um switch), from `signoff sim` with `--samples 0` on a patched
copy.

## Cause

The PSP model gives an off device almost no direct drain-source capacitance.
What couples the input to the hold node is the gate overlap, from the source
to the gate and from the gate to the drain. In hold the switch gate is held at
vss through the pull-down and the bottom-plate reset, so that path is shunted
and the residue is near -117 dB. A dummy with its gate at vss has no such
path, so the crossed dummies cancel little here and the straight ones happen
to do slightly better. The dummies are kept crossed because the drawn core will add wiring
capacitance between source and drain fingers, which the crossing is meant to
cancel. That can only be checked on the extracted core.

## Consequence for the planted fault

A dummy wired straight is therefore not caught by the feedthrough row. A dummy
whose gate is tied to its own source (a common way to keep a dummy off) puts
its gate overlap straight between the opposite input and the hold node, and
reads -52 dB. That slip is the planted fault on the feedthrough row.
