# bh_seq: OpenROAD flow

The sequencer is taken from hdl/bh_seq.sv to a routed block by the stock
OpenROAD-flow-scripts flow in $FLOW_HOME, on the ihp-sg13g2 platform with
sg13g2_stdcell. `bash flow/seq_flow.sh [FOLDER]` (default build/flow/seq, and
`make seq-flow` from flow/flow.mk) removes the previous results in the folder,
runs `make -f $FLOW_HOME/Makefile` with flow/orfs/config.mk, and then times and
checks 6_final.odb in an OpenROAD run of its own (flow/orfs/report.tcl). It
prints setup_slack_ns, hold_slack_ns and violations for the rows flow_setup,
flow_hold and flow_violations, and exits non-zero when a flow step fails or a
figure cannot be read.

## Configuration

| setting | value |
|---|---|
| front end | SYNTH_HDL_FRONTEND = slang (Yosys read_slang) |
| timing corners | CORNERS = slow fast, the platform's sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| derate | set_timing_derate -early 0.95 and -late 1.05, in the SDC, so every step and the final timing use it |
| cells | DONT_USE_CELLS with the patterns of flow/seq_netlist.sh, except tie, fill and antenna cells |
| fill | FILL_CELLS = sg13g2_fill_1, _2, _4 and _8, no decap |
| ports | DONT_BUFFER_PORTS = 1 |
| die | 141 by 145 um, core 100.80 by 102.06 um at (20.16, 22.68) |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| hold margin | HOLD_SLACK_MARGIN = 0 (see below) |
| seed and threads | OR_SEED = 7, NUM_CORES = 2 |

The tie, fill and antenna cells stay usable because the flow places them
itself (hilomap, filler_placement and antenna repair). The ports get no
buffers, so bias_on, run and ready leave the flops directly, as in the
simulated netlist.

## Constraints

flow/orfs/constraint.sdc holds the clock, the port constraints and the derate.

| port | constraint |
|---|---|
| clk | 25 ns, 0.1 ns uncertainty, driven by sg13g2_buf_1 |
| en | driven by sg13g2_buf_1, set_max_delay 5 ns with -ignore_clock_latency, hold false |
| bias_on, run, ready | 10 fF load, output delay 2 ns (max) and 0 ns (min) to the rising edge of clk |

The registers switch on the falling edge of clk. bias_on and run go to bh_bias
and bh_clkgen, which act from the next rising edge, so the outputs must settle
in the low half of the period, and 2 ns of it are kept for the clock generator's
gate. 10 fF covers the few gates on each of these nets and a route across the
macro.

en is asynchronous to clk. It clears every register at once, and on its release
only en_meta's input differs from its reset value, so the release passes the
two-flop synchroniser and no recovery or removal check on en is a real path.
The 5 ns bound keeps the reset net within a fifth of a period and lets the flow
repair its fanout.

## Results

From `bash flow/seq_flow.sh build/flow/seq`, and the same figures from the
flow's command bench in signoff (`signoff sim CONFIG seq_flow`):

| figure | value | row |
|---|---|---|
| setup_slack_ns | 4.2988 | flow_setup, at least 0 |
| hold_slack_ns | 0.0188 | flow_hold, at least 0 |
| violations | 0 (detailed-route DRC 0, antenna 0, unrouted nets 0) | flow_violations, exactly 0 |

The worst setup slack is en's bound at the slow corner (0.398 ns to RESET_B
plus 0.303 ns recovery time against 5 ns). The worst clocked path is the ready
output, with 9.561 ns. The worst hold check is en_meta to state[0] at the fast
corner, a direct Q-to-D connection with 18 ps of clock skew, which keeps
0.019 ns after the 0.1 ns uncertainty.

The script took 65.1 and 66.2 s of wall time (72.8 s user, 15.4 s system,
0.6 GB peak in the second) with NUM_CORES=2, while other jobs kept the load
average of the eight-core machine between 4 and 5.6
(`/usr/bin/time bash flow/seq_flow.sh build/flow/seq`). The flow steps take 23
to 27 s of it, 11 to 14 s in detailed routing and 8 s in global routing, and the
rest goes to start-up, the GDS merge and the final checks. The signoff command
bench took 74.6 s.

## Routed and simulated netlists

The macro benches simulate cells/bh_seq.spice, which flow/seq_netlist.sh
writes. The routed block comes from the flow's own synthesis (its ABC speed
script, no opt_merge -share_all) and from placement, clock tree and repair.
Both use the same logic cells, single drive with no stack taller than two.
The two netlists have not been compared for equivalence.

| cell | cells/bh_seq.spice | routed |
|---|---|---|
| sg13g2_dfrbpq_1 | 10 | 10 |
| sg13g2_nand2_1 | 5 | 16 |
| sg13g2_nand2b_1 | 6 | 7 |
| sg13g2_nor2_1 | 13 | 4 |
| sg13g2_nor2b_1 | 4 | 3 |
| sg13g2_and2_1 | 3 | 1 |
| sg13g2_or2_1 | 0 | 5 |
| sg13g2_inv_1, clock | 1 | 10 |
| sg13g2_buf_1, clock tree | 0 | 3 |
| sg13g2_buf_1, fanout of en | 0 | 1 |
| sg13g2_tiehi (en_meta's input) | 0 | 1 |
| cells without fill | 42 | 61 |
| fill (fill_1, _2, _4, _8) | 0 | 694 (12, 35, 17, 630) |
| decap, antenna diode, tap | 0 | 0 |

The flow's synthesis also leaves one clock inverter, and the clock tree step
(repair_clock_inverters) copies it beside each register. cells/bh_seq.spice
ties en_meta's input to vdd directly, where the flow places a tie cell.

For the README: the macro benches simulate the sequencer as synthesised by
flow/seq_netlist.sh (42 cells, one clock inverter, no buffers), while the
routed block that the flow rows judge has 36 gates of the same kinds in place
of 31, one clock inverter for each register, three clock-tree buffers, a
fanout buffer on en, a tie cell and fill cells.

## Hold repair without delay cells

With HOLD_SLACK_MARGIN = 0.05 the flow reported "Unable to repair all hold
checks within margin" (RSZ-0064) after clock tree synthesis and after global
routing, at 0.021 and 0.022 ns on state[0]. An interactive repair_timing -hold
run on 4_1_cts.odb inserted sg13g2_dlygate4sd3_1 when delay cells were allowed,
and inserted nothing when they were kept out as in flow/seq_netlist.sh,
although sg13g2_buf_1 was allowed. HOLD_SLACK_MARGIN is now 0 and the 0.1 ns clock
uncertainty is the hold margin. The final hold slack is 0.0188 ns.

## Core size

The first run used CORE_AREA = 20 20 120 120. The floorplan snapped the core to
the site grid (IFP-0028) and left it at 99.84 by 94.50 um, under the 100 um that
the power ring needs (setup_slack_ns = 4.1854, hold_slack_ns = 0.0204,
violations = 0, from `bash flow/seq_flow.sh build/flow/seq`). The core is now
given as 20 20 121 125 in a die of 141 by 145 um, which snaps to 100.80 by
102.06 um with at least 20 um to each die edge.

## Requirements for CI

| tool or package | use |
|---|---|
| OpenROAD-flow-scripts in $FLOW_HOME, with its ihp-sg13g2 platform | the flow, its Liberty, LEF and GDS |
| yosys with read_slang | synthesis |
| openroad | every flow step and the final timing and checks |
| klayout | the flow's GDS merge |
| make, time, coreutils, grep, sed, bash (Debian) | the flow's make files and step timing, and the script |
| python3 with PyYAML (Debian python3-yaml, where PYTHON_EXE is not set) | the flow's defaults and step summaries |
