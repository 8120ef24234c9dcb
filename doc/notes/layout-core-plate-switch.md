# bh_core layout: the bottom-plate switch and its strap

## Design

Each bottom-plate switch is the outermost device of its half's device row,
under the inner edge of its hold capacitor, with its substrate tie the row's
own ptap1 bar. Its drain bus is taken straight up to the capacitor's Metal5
bottom plate by a 1 um wide Metal5 strap, 20.3 um long, which rises past the ends of the
trunks, where no other net runs. The bottom-plate net has no trunk. The
switch's gate and source go to the ph1e and vss trunks like every other pin.

ph1e is the seventh shared port. The shared ports enter from the top as
Metal3 columns at x = -3, -2, -1, 0, 1, 2 and 3 um for vdd, vss, ph1, ph1_b,
ph2, ph2_b and ph1e. The ph1e trunk adds one track to the channel, so the
hold capacitors and everything above the channel moved up by 1.2 um. The cell
is 179.2 um by 78.5 um (14075 um2), against 179.2 um by 77.3 um before.

The extraction gives 24.9 fF of wiring on each bottom plate and 0.056 fF
from ph1e to each hold node. C(in_p, hp) - C(in_n, hp) is 0.091 fF as before.

## What failed

The first drawing put a Metal3 to Metal5 via on the drain pin, whose Metal2 to
Metal3 via was already drawn by the device routine.
`signoff run signoff/core.toml --only drc,lvs` matched LVS and reported two
M3.d errors (Metal3 area under 0.144 um2) at (±66.39, 3.8).

## Cause

Every other pin has a Metal3 column, which gives its via pad the area. The
strap leaves the pin on Metal5, so the Metal3 between the two via stacks was
the stacks' landing alone.

## Fix

The strap's via is drawn from Metal2 to Metal5, and the via routine adds a
landing pad on each layer between, Metal3 included. The same command then
passed DRC and LVS for all four cells, and `python3 -m layout.rules
build/layout/bh_core.gds` passed LU.b (farthest N+ 6.201 um from a tie) and
the wide-metal spacing.
