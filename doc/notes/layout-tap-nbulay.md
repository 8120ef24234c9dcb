# bh_core layout: the well tap's nBuLay against the derived nBuLay

## What was found

The kit's ntap1 PCell draws a 1.48 um square of nBuLay under the tap. The
kit's DRC deck also derives nBuLay under every part of an n-well wider than
3 um (the n-well shrunk by 1.5 um and grown by 0.5 um), and checks the union
of both against NBL.a (width 1.0 um). With the drawn sizes the boost well is
2.62 um tall and nothing is derived. To try a larger device set, the netlist
was copied with the charge PMOS at 3 um (among other changes), the layout
built from it with `$PYTHON_EXE layout/bh_core.py build/layout/bh_core.gds`,
and `signoff run signoff/core.toml --only drc,lvs` run on that copy. The well
grew to 3.62 um, a derived strip appeared above the tap, which sat at the
bottom of the well, and the two overlapped by 0.55 um: four NBL.a errors, two
on each half.

## Fix

The tap is now centred on the height of the tallest PMOS finger, so the
derived strip and the tap's square are centred on one line and their union has
no part narrower than 1.0 um. The same copy then passed DRC and LVS, and so did
copies with the charge PMOS at 5 um and the hold capacitors at 30 um and 42 um.
