# bh_seq: the routed block as the simulated netlist

## Generator

The macro benches simulate the sequencer as its routed block.
`bash flow/seq_netlist.sh OUT [FOLDER]` runs the OpenROAD flow
(flow/seq_flow.sh, in FOLDER, or beside OUT without it) and writes the routed
block as the SPICE subcircuit bh_seq (flow/seq_spice.py), whose line reads
`.subckt bh_seq vdd vss clk en bottom_plate bias_on run ready mode`. `make seq`
runs it into build/seq/bh_seq.spice with the flow in build/flow/seq, whose GDS and abstract the macro's layout reads, and
`make seq-update` copies the netlist to cells/bh_seq.spice, which signoff
compares with the rebuilt one. Its input is 6_final_pg.v, which flow/orfs/report.tcl
writes from 6_final.odb with `write_verilog -include_pwr_gnd`: every instance,
fill cells included, with its VDD and VSS pins. The flow's own 6_final.v leaves
the fill cells out (-remove_cells with the physical-only masters).

- Each cell's pins go in the order of its .subckt line in the kit's SPICE
  (sg13g2_stdcell.spice), the supplies last, as the toolnotes ask of a
  generator in place of Yosys's write_spice.
- Each instance keeps the flow's name behind an x (clkbuf_0_clk is
  xclkbuf_0_clk, `\state[0]$_DFF_NN0_` is xstate_0_DFF_NN0), so a device that a
  bench names can be found in the layout. Nets keep theirs (count[0] is count_0,
  _05_ is n05). Characters SPICE can't take become underscores, and two names
  that would meet (ngspice ignores case) stop the script.
- It stops on a cell that the kit's SPICE lacks, a pin list that differs from
  the kit's, an open input, a supply pin on another net, a signal pin on a
  supply or a constant (the flow places tie cells), an assign, a bus, or a port
  that reaches no cell with devices. An open output gets a node of its own,
  whether write_verilog lists it empty or leaves it out. The clock tree's dummy
  load (clkload0, a sg13g2_inv_1) is the one open output of the routed block,
  and its output is nc_clkload0_y (doc/notes/seq-clock-dummy-load.md).
- The header lists each cell kind with its count and the devices in the kit's
  SPICE. The four fill cells are empty subcircuits with VDD and VSS only
  (`.subckt sg13g2_fill_1 VDD VSS` then `.ends`); they are written after the
  logic under a comment, so the instance list matches the layout, and ngspice
  runs them without a warning.

| cell | count | devices each in the kit's SPICE |
|---|---|---|
| sg13g2_dfrbpq_1 | 11 | 32 |
| sg13g2_nand2_1 | 17 | 4 |
| sg13g2_nand2b_1 | 9 | 6 |
| sg13g2_nor2_1 | 5 | 4 |
| sg13g2_nor2b_1 | 3 | 6 |
| sg13g2_and2_1 | 1 | 6 |
| sg13g2_or2_1 | 5 | 6 |
| sg13g2_inv_1 (11 clock, 1 dummy load, 1 logic) | 13 | 2 |
| sg13g2_buf_1 (clock tree) | 3 | 4 |
| sg13g2_tiehi | 1 | 4 |
| sg13g2_fill_1, _2, _4, _8 | 19, 25, 20, 32 | 0 |

That is 68 cells with 590 devices, and 96 fill cells with none, against 60
cells with 532 devices before the mode register and 42 cells with 472 devices
in the Yosys mapping that the benches simulated before the routed block. en
drives all eleven RESET_B pins itself (doc/notes/seq-flow.md, Constraints).

`make seq` and the flow's command bench in signoff
(`signoff sim signoff/bursthold.toml seq_flow --out build/sim/seq_flow`) wrote
the same netlist byte for byte (OR_SEED and NUM_CORES are fixed), so the
committed copy can be compared with a rebuilt one. Before the mode register,
three runs in two folders had agreed the same way, and four runs in three
folders before en lost its buffer. A trial with SEQ_TALL_STACKS=1, run on the
block of ten registers with the buffer on en, gave nor3, nand3b, nand4 and o21ai
cells (setup 4.2747 ns, hold 0.0219 ns, no violation), so the two trial
settings still work.

## Checks

The routed gate netlist as built (6_final.v, with the kit's Verilog models
sg13g2_udp.v and sg13g2_stdcell.v in Icarus) in place of hdl/bh_seq.sv passes
the sequencer's RTL bench (0 of 1576 checks failed) and its reset test (0 of 440
output checks unknown). `bash hdl/seq_sim.sh` on the RTL passes too (Icarus 0 of
1576, Verilator 0 of 1572, reset 0 of 440 unknown).

The kit's KLayout LVS (run_lvs.py, deep mode) matches the block's 6_final.gds
with cells/bh_seq.spice over the kit's sg13g2_stdcell.cdl. The
macro's own LVS was not run, because the macro's schematic (spice/bursthold.spice)
still instantiates the sequencer with seven ports.

The block's stress bench (work/stress_blocks.toml, benches/stress_seq.sp) wakes
the sequencer up with bottom_plate high, so mode holds a one when en falls in
mid-track at 706 ns, and then with bottom_plate low, to en falling in mid-hold.
mode carries 13 fF, the estimate of run beside which it runs to bh_clkgen.

| figure | routed, ten registers, earlier bench | routed, with mode |
|---|---|---|
| stress_seq vmax_seq_v, typical | 1.5223 V | 1.5161 V |
| stress_seq vmax_seq_v, slow | 1.5672 V | 1.5671 V |
| stress_seq vmax_seq_v, fast | 1.5547 V | 1.5488 V |
| flop reset stacks (dfrbpq_1 XN5), typical, slow, fast | 1.5144, 1.5672, 1.5257 V | 1.5146, 1.5671, 1.5234 V |
| the mode register's reset stack (XN5), typical, slow, fast | | 1.5146, 1.5667, 1.5233 V |
| worst device | nand2b_1 x72 XN1, drain to source, while the count runs (typical, fast); state[0] XN5 (slow) | nand2b_1 x77 XN1, drain to source, from 463 ns while the count runs (typical, fast); state[0] XN5, en falling in mid-track (slow) |

The worst device at typical and fast is again a nand2b_1 in the count's decode
(x77 drives the decode of PRE_AT into state[1]), 6 mV lower than before. The
mode register's reset stack, kicked when en falls in mid-track with mode high,
reaches the figure of every other register's, by the mechanism of
doc/notes/stress-kit-cell-stacks.md. The power-down bench was not run on the new
block, because it simulates the macro, whose schematic still instantiates the
sequencer with seven ports.

The earlier figures, of the Yosys mapping and of the routed block with the
flow's buffer on en, are in doc/notes/stress-kit-cell-stacks.md. With the
buffer on en, the device voltage rose by 80 mV, because the buffer gave the
RESET_B pins behind it a fresh 0.20 ns edge against the pin's 0.76 ns, and net9
of those flops reached -0.445 V against -0.346 V. The flow now leaves en
unbuffered (doc/notes/seq-flow.md, Constraints).

## Runs

- netlist as built: `make seq` (`bash flow/seq_netlist.sh build/seq/bh_seq.spice build/flow/seq`), then `make seq-update`;
  the same byte for byte from `signoff sim signoff/bursthold.toml seq_flow --out build/sim/seq_flow`
  and `python3 flow/seq_spice.py` on its 6_final_pg.v
- gate-level bench: `iverilog -g2012 -o bench.vvp $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
  $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
  build/flow/seq/results/ihp-sg13g2/bh_seq/base/6_final.v hdl/bh_model.sv hdl/bh_seq_tb.sv`,
  then `vvp -n bench.vvp +bh_params=hdl/seq_params.txt +bh_params_bottom=hdl/seq_params.txt`,
  and the same with hdl/bh_seq_reset_tb.sv
- block LVS: `python3 run_lvs.py --layout=build/flow/seq/results/ihp-sg13g2/bh_seq/base/6_final.gds
  --netlist=FILE --topcell=bh_seq --run_mode=deep` in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs,
  where FILE is the kit's sg13g2_stdcell.cdl followed by cells/bh_seq.spice
- stress: `signoff sim work/stress_blocks.toml stress_seq --corner typical --out build/sim/stress_seq`,
  and the same with `--corner fast --out build/sim/stress_seq_fast` and `--corner slow --out build/sim/stress_seq_slow`
  (each about 3.5 min of one core)
- the figures of the block of ten registers: the same runs with the earlier deck on the netlist committed
  before the mode register; typical and fast, run again on it, gave 1.5223 and 1.5547 V as recorded
- RTL bench: `bash hdl/seq_sim.sh`
- kit DRC of the block: `python3 run_drc.py --path=.../6_final.gds --topcell=bh_seq --mp=1 --no_density`
  in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc (19 s, no error), and
  `python3 -m layout.rules .../6_final.gds`
