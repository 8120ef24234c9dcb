# bh_bias layout: substrate and well ties within reach

## What was found

The first drawn reference had one ntap1 in its n-well, which runs about
65 um along the p-channel line. `signoff run work/draw_bh_bias.toml --only
drc,lvs,pex` reported four LU.a errors (P+ in the n-well more than 20 um from a
well tie), at both ends of the line and past the mirror to vbp.

With four well ties the same run passed, but `python3 -m layout.rules
build/layout/bh_bias.gds` failed LU.b: the N+ of the matched pair was 21.265 um
from the nearest ptap1. The pair is one row of five islands (dummy, MN2, MN1,
MN2, dummy) with its pin columns at the right end, about 37 um long, and the
ties of the n-channel line sat only at its two ends.

## Fix

The n-well now has an ntap1 at each end and two between the devices, each
centred on the tallest finger as in the core. A ptap1 strip runs along the far
side of the pair, above the dummies' gate bar, and is joined on Metal1 to that
bar's contact, which is on vss. The pair keeps its regular finger pitch and
its dummies, and the far side was free. Both commands then passed, with the
farthest N+ at 15.444 um from a tie.
