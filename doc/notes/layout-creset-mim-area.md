# bh_core layout: Creset under the minimum MIM area

## What was found

The schematic sizes Creset_p and Creset_n at 1.14 um by 1.14 um, which is
1.2996 um2 of MIM. The kit's DRC rule MIM.f asks for at least 1.30 um2 per MIM
device, and `signoff run signoff/core.toml --only drc,lvs,pex` on the first
drawn core (from `$PYTHON_EXE layout/bh_core.py build/layout/bh_core.gds`)
reported two MIM.f errors, one on each Creset.

## Fix

layout/bh_core.py grows a capacitor whose area is under 1.30 um2 in 5 nm steps
and says so on its standard error output. Creset is drawn at 1.145 um by
1.145 um (1.311 um2), 0.44% longer on each side than the schematic, which
netgen takes within its 1% size tolerance. The extracted netlist carries the
drawn size, so the benches that use it simulate 0.9% more Creset.

The first try at 1.145 um put the tabs of Creset off the 5 nm drawing grid (the
plate's centre fell on 2.5 nm), and the same run reported off-grid errors on
Metal3 to TopMetal1. Every capacitor pin position is now snapped to 5 nm.

Setting Creset to 1.145u in the schematic removes the difference. Until then
the grown size is the drawn one.
