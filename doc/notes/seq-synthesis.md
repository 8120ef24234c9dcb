# bh_seq: synthesis to sg13g2_stdcell

This note is about the Yosys mapping that flow/seq_netlist.sh wrote before the
routed block became the simulated netlist (doc/notes/seq-routed-netlist.md).
The encoding and the cell choices carry over to the flow (flow/orfs/config.mk);
the flow's own synthesis and clock tree give other gates and counts
(doc/notes/seq-flow.md).

## Clock inverter per flop

The state register runs on the falling edge of clk, and sg13g2_stdcell has
rising-edge flops only. The Yosys flop mapping put one sg13g2_inv_1 in front of
every flop, so the first netlist had eight clock inverters switching in
parallel. The script then ran `opt_merge -share_all` after mapping, which
merged them into one inverter. The merge needs the Liberty cells to be loaded
before the design, or Yosys cannot tell their outputs from their inputs.
The flow's clock tree step copies its one clock inverter beside each register
again (repair_clock_inverters), so the routed block has ten.

## State encoding and cell count

The first encoding, binary with a counter cleared on every state change, needed
a decoder behind the state register for bias_on and run. A thermometer code (OFF 000, REF 001, PRE 011, RUN 111) with one
count running from the start of REF until ready mapped to 34 cells
(then `SEQ_TALL_STACKS=1 bash flow/seq_netlist.sh FILE`), and
bias_on and run are then flop outputs with no gate behind them. The script
ran `synth -nofsm` so that Yosys kept the encoding as written; the flow's
synthesis keeps it too (bias_on and run leave the flops state[0] and state[2]).

The script also kept out every cell with three or more devices in series (see
the note on the stacked inner nodes of the kit cells), which raised the count
to 42.

| cells | count |
|---|---|
| sg13g2_dfrbpq_1 | 10 |
| sg13g2_nor2_1 | 13 |
| sg13g2_nand2b_1 | 6 |
| sg13g2_nand2_1 | 5 |
| sg13g2_nor2b_1 | 4 |
| sg13g2_and2_1 | 3 |
| sg13g2_inv_1 (clock) | 1 |

The flop outputs are the weakest drivers in the library (0.74/1.12 um), so no
buffer is placed on bias_on, run or ready.

## Reset at time zero in simulation

A testbench that declares en with an initial value of 0 gives the flops no
falling edge of en, so they stay unknown in Icarus until the first clock.
The reset test must drive en from an unknown or high value to 0 after time
zero.

## Runs

The cell counts above are those of the Yosys mapping, committed as
cells/bh_seq.spice until the routed block replaced it. `make seq` now writes the
routed block (flow/seq_netlist.sh), whose counts are in doc/notes/seq-flow.md.
