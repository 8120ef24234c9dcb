* supply, ramped from zero so that the run starts from a defined state
vdd vdd 0 pwl(0 0 10n {vdd})

* clock through its source resistance
rclk clock_source clk 50

* bias on once the supply is up, run released after 100 ns of recharge, and the sampling mode
* of the deck's bottom_plate (0 or 1), set from the start as the sequencer sets it before run
vbias bias_on 0 pwl(0 0 12n 0 12.2n {vdd})
vrun run 0 pwl(0 0 100n 0 100.2n {vdd})
vmode mode 0 pwl(0 0 10n {vdd*bottom_plate})

* input, 100 ohm differential
rin_p source_p in_p 50
rin_n source_n in_n 50

* chain and next stage
xdut vdd 0 in_p in_n clk run bias_on mode out_p out_n bh_analog
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u

* wires and wells
.include chain_loads.inc
