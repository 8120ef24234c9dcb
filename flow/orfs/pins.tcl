# Block pins, placed by hand for the macro's floorplan: the macro routes them from the top and
# side edges and routes nothing from the bottom edge. clk, en, bias_on, ready and run keep the
# places the pin placer chose before bottom_plate and mode were added. bottom_plate is an input
# of the macro and goes to the top edge like bias_on and ready; mode goes to bh_clkgen beside run,
# below it, so run's escape keeps its track.

# sides: Metal3 on the 0.48 um grid
place_pin -pin_name clk -layer Metal3 -location {0.36 34.08} -pin_size {0.72 0.20}
place_pin -pin_name en -layer Metal3 -location {0.36 36.00} -pin_size {0.72 0.20}
place_pin -pin_name run -layer Metal3 -location {50.04 17.76} -pin_size {0.72 0.20}
place_pin -pin_name mode -layer Metal3 -location {50.04 15.84} -pin_size {0.72 0.20}

# top: Metal2 on the 0.42 um grid
place_pin -pin_name bottom_plate -layer Metal2 -location {26.46 48.78} -pin_size {0.20 0.72}
place_pin -pin_name bias_on -layer Metal2 -location {29.82 48.78} -pin_size {0.20 0.72}
place_pin -pin_name ready -layer Metal2 -location {33.18 48.78} -pin_size {0.20 0.72}
