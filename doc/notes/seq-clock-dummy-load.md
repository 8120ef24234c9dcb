# bh_seq: a clock-tree dummy load stops the netlist generator

## Design

flow/seq_spice.py writes the routed block as the SPICE subcircuit that the
benches simulate, from the netlist that flow/orfs/report.tcl writes with
`write_verilog -include_pwr_gnd`. It matches each instance's pins with the
cell's pins in the kit's SPICE.

## What failed

With the mode register added (eleven registers), `make seq` stopped after a
clean flow run:

    seq_spice: clkload0 has pins ['A', 'VDD', 'VSS'], the kit's sg13g2_inv_1 has ['Y', 'A', 'VDD', 'VSS']

## Cause

The clock tree drives the eleven clock inverters, one beside each register, from
two leaf buffers, six and five, and balanced the lighter leaf with a dummy load
(CTS-0207, "Dummy loads inserted 1"): a sg13g2_inv_1 whose output drives
nothing. The block with ten registers had none. write_verilog leaves an
unconnected pin out of the instance, where the generator expected every pin to
be listed.

## Fix

The generator treats an output pin that is missing from an instance like an
open output: it gets a node of its own (nc_clkload0_y). A missing input pin
still stops it. The dummy load stays in the block, because it is in the layout
and in the LVS schematic, and the kit's KLayout LVS of the block matches with
it. tests/test_seq_spice.py covers both cases.

## Runs

`make seq` (flow log 4_1_cts.log in build/flow/seq), then
`python3 -m pytest -q tests/test_seq_spice.py`.
