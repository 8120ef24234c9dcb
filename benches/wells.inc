* boost n-well junctions of bh_core, to the substrate

* Neither the PSP model nor the capacitance extraction carries the n-well to
* substrate junction, so it is added here on each top plate, the well's net.
* The drawn well of each half is 32.70 um2 with a 30.20 um perimeter. With the
* kit's n-well to substrate junction (diodes.lib, ddnwpsub, doutcaparea_mod at
* xd = 0: 70.13 aF/um2 and 471.3 aF/um at zero bias) that is 11.8 fF at 1.2 V
* of reverse bias, and 11.3 to 11.9 fF over the top plate's 1.14 to 1.5 V.
.subckt bh_core_wells top_p top_n vss well_cap=11.8f
xwell_p top_p vss cparasitic c={well_cap}
xwell_n top_n vss cparasitic c={well_cap}
.ends bh_core_wells

* follower n-wells on each output, 38.74 um by 6.80 um as drawn (layout/bh_follower.py
* prints it): 44.8 to 51.5 fF over the outputs' 0.37 to 0.88 V by the same junction model.
* A fixed 48 fF (0.6 V of reverse bias) stands for it, because every sample is read once the
* output has settled, and the kit's ddnwpsub in its place stopped an operating point.
.subckt bh_follower_wells out_p out_n vss well_cap=48f
xwell_p out_p vss cparasitic c={well_cap}
xwell_n out_n vss cparasitic c={well_cap}
.ends bh_follower_wells
