# bh_seq: the routed block as the simulated netlist

## Generator

The macro benches simulate the sequencer as its routed block.
`bash flow/seq_netlist.sh OUT [FOLDER]` runs the OpenROAD flow
(flow/seq_flow.sh, in FOLDER, or beside OUT without it) and writes the routed
block as the SPICE subcircuit bh_seq with the ports vdd vss clk en bias_on run
ready (flow/seq_spice.py). `make seq` runs it into build/seq/bh_seq.spice with
the flow in build/flow/seq, whose GDS and abstract the macro's layout reads, and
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
  that reaches no cell with devices. An open output would get a node of its own;
  the routed block has none.
- The header lists each cell kind with its count and the devices in the kit's
  SPICE. The four fill cells are empty subcircuits with VDD and VSS only
  (`.subckt sg13g2_fill_1 VDD VSS` then `.ends`); they are written after the
  logic under a comment, so the instance list matches the layout, and ngspice
  runs them without a warning.

| cell | count | devices each in the kit's SPICE |
|---|---|---|
| sg13g2_dfrbpq_1 | 10 | 32 |
| sg13g2_nand2_1 | 16 | 4 |
| sg13g2_nand2b_1 | 7 | 6 |
| sg13g2_nor2_1 | 4 | 4 |
| sg13g2_nor2b_1 | 3 | 6 |
| sg13g2_and2_1 | 1 | 6 |
| sg13g2_or2_1 | 5 | 6 |
| sg13g2_inv_1 | 10 | 2 |
| sg13g2_buf_1 (clock tree) | 3 | 4 |
| sg13g2_tiehi | 1 | 4 |
| sg13g2_fill_1, _2, _4, _8 | 23, 18, 14, 43 | 0 |

That is 60 cells with 532 devices, and 98 fill cells with none, against 42
cells with 472 devices in the Yosys mapping that the benches simulated before.
en drives all ten RESET_B pins itself (doc/notes/seq-flow.md, Constraints).

Three runs of the flow, two in build/flow/seq (`make seq`) and one in
build/seq_work/unbuffered, wrote the same netlist byte for byte (OR_SEED and
NUM_CORES are fixed), so the committed copy can be compared with a rebuilt one.
Before en lost its buffer, four runs in three folders had agreed the same way. A
trial with SEQ_TALL_STACKS=1, run with the buffer on en, gave nor3, nand3b, nand4
and o21ai cells (setup 4.2747 ns, hold 0.0219 ns, no violation), so the two trial
settings still work.

## Checks

The routed gate netlist as built (6_final.v, with the kit's Verilog models
sg13g2_udp.v and sg13g2_stdcell.v in Icarus) in place of hdl/bh_seq.sv passes
the sequencer's RTL bench (0 of 968 checks failed) and its reset test (0 of 352
output checks unknown). `bash hdl/seq_sim.sh` on the RTL still passes (Icarus
0 of 968, Verilator 0 of 965, reset 0 of 352 unknown).

The block's stress bench (work/stress_blocks.toml) and the power-down bench
(work/seq_trial.toml, with -D seq= for the earlier netlists), in three
netlists: the Yosys mapping, the routed block with the flow's buffer on en,
and the routed block as built, with en on every RESET_B pin:

| figure | Yosys mapping | routed, buffer on en | routed, as built |
|---|---|---|---|
| stress_seq vmax_seq_v, typical | 1.5144 V | 1.5947 V | 1.5223 V |
| stress_seq vmax_seq_v, slow | 1.5672 V | 1.6029 V | 1.5672 V |
| stress_seq vmax_seq_v, fast | 1.5631 V | 1.6319 V | 1.5547 V |
| flop reset stacks (dfrbpq_1 XN5), typical, slow, fast | 1.5144, 1.5672 V (typical, slow) | 1.5947, 1.6029, 1.6319 V | 1.5144, 1.5672, 1.5257 V |
| worst device | dfrbpq_1 XN5, drain to source, en falling in mid-track | the same, in state[0] (bias_on) | nand2b_1 x72 XN1, drain to source, while the count runs (typical, fast); state[0] XN5 (slow) |
| pdown idd_ua, fast (row pd_current, at most 2 uA) | 0.9112 uA | 1.0076 uA | 1.0016 uA |
| pdown idd_ua, typical | 0.0242 uA | 0.0265 uA | not run |

The power-down current at fast rises by 90 nA with the 18 more cells, which
is still half the row's limit.

With the buffer on en, the device voltage rose by 80 mV. The mechanism is the
one in doc/notes/stress-kit-cell-stacks.md: when en falls in mid-track,
RESET_B turns off XN7 at the foot of the flop's reset stack faster than the
flop's own net4 turns off XN6, and net8 and net9 are pushed below vss while XN5
holds net6 at vdd. The bench's en falls from 90% to 10% in 0.76 ns (a 1 ns ramp
through 200 ohm). The buffer (sg13g2_buf_1, the weakest in the library) gave
the eight RESET_B pins behind it a fresh edge of 0.20 ns, 0.5 ns after en's,
and net9 of those flops reached -0.445 V against -0.346 V. The two flops that
kept en itself (en_meta and state[2]) reached 1.5154 and 1.5153 V, the Yosys
mapping's figure, and the eight behind the buffer 1.5828 V, state[0] 1.5947 V.

The flow now leaves en unbuffered (doc/notes/seq-flow.md, Constraints), and
every flop's reset stack is back at the Yosys mapping's figure at typical and
slow. The worst device at typical and fast is then x72, a nand2b_1 in the
count's decode (A_N on n15, B on n28), whose XN1 is the upper device of the
pull-down stack: 1.5223 V at typical, from 1238 ns while the second wake-up
counts. The Yosys mapping's nand2b_1 gates reached 1.514 V by the same
mechanism.

## Runs

- netlist as built: `make seq` (`bash flow/seq_netlist.sh build/seq/bh_seq.spice build/flow/seq`), then `make seq-update`;
  the same byte for byte from `bash flow/seq_netlist.sh build/seq_work/unbuffered.spice build/seq_work/unbuffered`
- with the buffer on en: `bash flow/seq_netlist.sh build/seq_work/buffered.spice build/seq_work/buffered`
  with the SDC's driving cell on en
- gate-level bench: `iverilog -g2012 -o bench.vvp $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
  $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
  build/seq_work/unbuffered/results/ihp-sg13g2/bh_seq/base/6_final.v hdl/bh_model.sv hdl/bh_seq_tb.sv`,
  then `vvp -n bench.vvp`, and the same with hdl/bh_seq_reset_tb.sv
- as built: `signoff sim work/stress_blocks.toml stress_seq --corner typical --out build/seq_work/stress_typical`,
  `signoff sim work/stress_blocks.toml stress_seq --corner slow,fast -j 2 --out build/seq_work/stress_corners`
  and `signoff sim signoff/bursthold.toml pdown --corner fast --out build/seq_work/pdown`
- earlier netlists at fast: `signoff sim work/seq_trial.toml pdown --corner fast -D seq=build/seq_work/yosys.spice`
  (the Yosys mapping as committed in cells/bh_seq.spice before the routed block) and `-D seq=build/seq_work/buffered.spice`
- with the buffer on en: `signoff sim work/stress_blocks.toml stress_seq -D seq=build/seq_work/buffered.spice --corner typical`
  and `--corner slow,fast -j 2`, which give the figures of an earlier netlist of the same flow;
  its pdown at typical came from that earlier netlist,
  `signoff sim work/seq_trial.toml stress_seq pdown --corner typical -j 2 --out build/seq_work/stress`
- RTL bench: `SIGNOFF_DIR=build/seq_work bash hdl/seq_sim.sh`
- kit DRC of the block: `python3 run_drc.py --path=.../6_final.gds --topcell=bh_seq --mp=1 --no_density`
  in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc (30 s, no error), and
  `python3 -m layout.rules .../6_final.gds`
