# Power grid of the sequencer block: no ring, so the die can be sized for the cells.
#
# Metal1 rails follow the rows. Metal4 straps run up the block and take the rails through
# Via1 to Via3; Metal5 straps cross them, and both straps are the block's VDD and VSS pins.
# TopMetal1 and TopMetal2 stay empty, so the macro's supply straps reach the block from above:
# a TopMetal1 strap crossing the block lands on the Metal5 straps of its net with TopVia1.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}

# rails: the platform's width
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins

# Metal4: a VDD and a VSS strap every 20.16 um across the 40.8 um core (four straps)
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {20.16} -offset {4.44}

# Metal5: 1.64 um wide, TopMetal1's own width, for a TopVia1 array from above, every 15.12 um
# in pairs (five straps over the eleven rows)
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.64} -pitch {15.12} -offset {3.0}

add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
