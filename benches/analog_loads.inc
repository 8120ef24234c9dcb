* wire estimates and n-well junctions of the analog chain, which spice/bursthold.spice,
* the macro's LVS schematic, leaves out; the fixtures place them on the inner nets by name
.include wells.inc

.subckt bh_analog_loads ph1 ph1_b ph2 ph2_b ph1e vbp hp hn out_p out_n top_p top_n vss

* phase lines, about 60 um each from the generator to the switch pair; drawn, each is a 17.9 um
* column of about 2 fF (doc/notes/layout-macro-route-loads.md), and ph1e's run inside bh_core is extracted
xwire_ph1 ph1 vss cparasitic c=12f
xwire_ph1_b ph1_b vss cparasitic c=12f
xwire_ph2 ph2 vss cparasitic c=12f
xwire_ph2_b ph2_b vss cparasitic c=12f
xwire_ph1e ph1e vss cparasitic c=12f

* vbp as drawn: 321 um of Metal5 from the reference to the centre line and out to both
* followers, between its two vdd guards, which carry most of it (layout/bursthold.py, extracted
* in doc/notes/layout-macro-route-loads.md)
xwire_vbp vbp vss cparasitic c=74f

* hold-node routes, about 60 um of Metal3 (0.069 fF/um over field) from the
* hold capacitors' inner corners to the follower gates
xwire_hp hp vss cparasitic c=4f
xwire_hn hn vss cparasitic c=4f

* output routes from each follower to the macro's side edge
xroute_p out_p vss cparasitic c=30f
xroute_n out_n vss cparasitic c=30f

* n-wells: boost wells on the core's top plates, follower wells on the outputs
xwells top_p top_n vss bh_core_wells
xfollower_wells out_p out_n vss bh_follower_wells
.ends bh_analog_loads
