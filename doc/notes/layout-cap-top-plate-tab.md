# bh_core layout: TopMetal1 tabs on the capacitor top plates

## What was found

Each capacitor's top plate is taken out on a 1.64 um wide TopMetal1 tab to a
via stack below the capacitor. Two faults came from the tab.

The first drawn core did not match in `signoff extract signoff/core.toml
bh_core`: the top plates of Cbottom and Ccomp were open. The tab ended exactly on
the lower edge of the PCell's TopMetal1 plate, and where the tab was moved
sideways to free a column it touched the plate at its corner or missed it.

Once the tab overlapped the plate, `signoff run signoff/core.toml --only
drc,lvs,pex` reported TM1.a (TopMetal1 width 1.64 um) at the small capacitors.
The PCell draws a 1.26 um square of TopMetal1 on the 1.14 um Creset, and a
tab partly beside a plate leaves a narrow step in the merged shape.

## Fix

The tab now overlaps the plate by 0.5 um and stays within the plate's width.
Where the plate is narrower than 1.64 um, the tab covers it whole, so the
merged shape is one rectangle. Both commands then passed.
