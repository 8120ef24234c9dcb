# Extraction: parallel fingers

## What was seen

Magic writes every finger of a multi-finger transistor as a device of its own,
with the finger's width and its share of the diffusion. The drawn follower
became 208 PSP instances where its schematic has three, and the four drawn
cells 431 in place of about 100. With those netlists the chain's hold_step
bench at typical had not finished after 8.7 minutes of one core, against
1.6 minutes once the fingers were merged.

The figures moved as well. The kit's models take a multi-finger transistor as
one instance with ng fingers: the outer fringe capacitance (cfrw in
sg13g2_moslv_parm.lib) is divided by ng, so a device of eight fingers carries
the outer fringe of one. Eight single-finger instances carry it eight times.
The finger_caps deck (work/finger_caps.sp) compares eight fingers of
2 um by 0.13 um as Magic writes them with the same eight merged:

| corner | drain current, fingers / merged (uA) | gate (fF) | drain (fF) |
|---|---|---|---|
| typical | 801 / 801 | 20.30 / 14.73 | 11.08 / 9.37 |
| slow | 382.6 / 382.6 | 19.84 / 14.27 | 11.08 / 9.47 |
| fast | 1369.8 / 1369.8 | 20.82 / 15.25 | 11.05 / 9.23 |

The currents agree and the gate capacitance is 38% higher as separate fingers,
which the drawn device does not have.

## Fix

`make layout` runs `signoff extract` on each drawn cell (layout/extract.toml)
and layout/reduce.py writes build/reduced/CELL.spice, in which each group of
fingers with the same gate, bulk, length and pair of source and drain nets is
one device. Its width and ng are the sums, and its areas and perimeters are
the sums of the fingers' own, taken from the right side of each finger drawn
the other way round. Devices with all four terminals on one net (the
reference's dummies) are left out, as LVS leaves them out. Every capacitor of
the extraction is kept. The configurations name this netlist as each cell's
`extracted`, and signoff checks that it matches the schematic.

| cell | fingers | devices |
|---|---|---|
| bh_core | 52 | 20 |
| bh_follower | 208 | 3 |
| bh_bias | 50 | 22 |
| bh_clkgen | 121 | 49 |

The blocks' own figures at typical, fingers against merged (`signoff sim
signoff/core.toml follower_step startup clkgen_edges --corner typical`, the
first before and the second after `extracted` was set):

| figure | fingers | merged | schematic |
|---|---|---|---|
| follower_step diff_settle_ns | 5.457 | 5.331 | 5.129 |
| startup start_ns | 192.2 | 177.5 | 173.5 |
| clkgen_edges nonoverlap_ps | 299.5 | 278.9 | 295.0 |
