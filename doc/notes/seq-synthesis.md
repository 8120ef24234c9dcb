# bh_seq: synthesis to sg13g2_stdcell

## Clock inverter per flop

The state register runs on the falling edge of clk, and sg13g2_stdcell has
rising-edge flops only. The Yosys flop mapping put one sg13g2_inv_1 in front of
every flop, so the first netlist had eight clock inverters switching in
parallel. The script now runs `opt_merge -share_all` after mapping, which
merges them into one inverter. The merge needs the Liberty cells to be loaded
before the design, or Yosys cannot tell their outputs from their inputs.

## State encoding and cell count

The first encoding, binary with a counter cleared on every state change, mapped
to 53 cells, eight of them clock inverters. A thermometer code (OFF 000, REF 001, PRE 011, RUN 111) with one
count running from the start of REF until ready maps to 34 cells, and
bias_on and run are then flop outputs with no gate behind them. The script
runs `synth -nofsm` so that Yosys keeps the encoding as written.

| cells | count |
|---|---|
| sg13g2_dfrbpq_1 | 10 |
| logic gates | 23 |
| clock inverter | 1 |

The flop outputs are the weakest drivers in the library (0.74/1.12 um), so no
buffer is placed on bias_on, run or ready.

## Reset at time zero in simulation

A testbench that declares en with an initial value of 0 gives the flops no
falling edge of en, so they stay unknown in Icarus until the first clock.
The reset test must drive en from an unknown or high value to 0 after time
zero.
