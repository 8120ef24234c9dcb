# bh_seq: OpenROAD flow

The sequencer is taken from hdl/bh_seq.sv to a routed block by the stock
OpenROAD-flow-scripts flow in $FLOW_HOME, on the ihp-sg13g2 platform with
sg13g2_stdcell. `bash flow/seq_flow.sh [FOLDER]` (default build/flow/seq, and
`make seq-flow` from flow/flow.mk) removes the previous results in the folder,
runs `make -f $FLOW_HOME/Makefile` with flow/orfs/config.mk, writes the block's
abstract (`make generate_abstract`), and then times and checks 6_final.odb in
an OpenROAD run of its own (flow/orfs/report.tcl), which also writes the routed
netlist with every instance and its supply pins (6_final_pg.v). It prints
setup_slack_ns, hold_slack_ns and violations for the rows flow_setup, flow_hold
and flow_violations, and exits non-zero when a flow step fails or a figure
cannot be read.

`bash flow/seq_netlist.sh OUT [FOLDER]` runs the same script and writes that
netlist as the SPICE subcircuit bh_seq (flow/seq_spice.py), so the sequencer
that the benches simulate is the routed block (doc/notes/seq-routed-netlist.md).

## Configuration

| setting | value |
|---|---|
| front end | SYNTH_HDL_FRONTEND = slang (Yosys read_slang) |
| timing corners | CORNERS = slow fast, the platform's sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| derate | set_timing_derate -early 0.95 and -late 1.05, in the SDC, so every step and the final timing use it |
| cells | DONT_USE_CELLS: single drive, no latches, scan flops or delay cells, no stack taller than two; tie, fill and antenna cells usable |
| fill | FILL_CELLS = sg13g2_fill_1, _2, _4 and _8, no decap |
| ports | DONT_BUFFER_PORTS = 1 |
| pins | IO_CONSTRAINTS = flow/orfs/pins.tcl: every pin placed by hand, none on the bottom edge |
| die | 50.40 by 49.14 um, core 40.80 by 41.58 um at (4.80, 3.78): 85 sites by 11 rows |
| power grid | flow/orfs/pdn.tcl: no ring; Metal1 rails, Metal4 and Metal5 straps, which are the VDD and VSS pins |
| clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| hold margin | HOLD_SLACK_MARGIN = 0 (see below) |
| seed and threads | OR_SEED = 7, NUM_CORES = 2 |

The tie, fill and antenna cells stay usable because the flow places them
itself (hilomap, filler_placement and antenna repair). The ports get no
buffers, so bias_on, run, ready and mode leave the flops directly, as in the
simulated netlist.

## Constraints

flow/orfs/constraint.sdc holds the clock, the port constraints and the derate.

| port | constraint |
|---|---|
| clk | 25 ns, 0.1 ns uncertainty, driven by sg13g2_buf_1 |
| en | 4.4 kohm drive, 0.6 ns input transition, set_max_delay 5 ns with -ignore_clock_latency, hold false, fanout at most 11, capacitance at most 0.3 pF |
| bottom_plate | driven by sg13g2_buf_1, set_max_delay 5 ns with -ignore_clock_latency |
| bias_on, run, ready, mode | 10 fF load, output delay 2 ns (max) and 0 ns (min) to the rising edge of clk |

The registers switch on the falling edge of clk. bias_on, run and mode go to
bh_bias and bh_clkgen, which act from the next rising edge, so the outputs must
settle in the low half of the period, and 2 ns of it are kept for the clock
generator's gate. 10 fF covers the few gates on each of these nets and a route
across the macro.

en is asynchronous to clk. It clears every register at once, and on its release
only en_meta's input differs from its reset value, so the release passes the
two-flop synchroniser and no recovery or removal check on en is a real path.
The 5 ns bound keeps the reset net within a fifth of a period.

en drives the eleven RESET_B pins without a buffer, because a buffer's sharp edge
pushes the flops' reset stacks further past the supply
(doc/notes/stress-kit-cell-stacks.md, the reset edge in the routed block). A
driving cell on the port brings the Liberty's default fanout of 8 with it, and
OpenSTA keeps the tighter of that and any limit set on the port, so en has no
driving cell. Its drive is sg13g2_buf_1's resistance at the slow corner (4.4 kohm,
the slope of its rise delay against load), its input transition the 20 to 80%
time of the benches' 1 ns edge, and its capacitance limit buf_1's 0.3 pF. Only
the fanout limit is raised, to the eleven pins, on this one port.

bottom_plate is not timed to clk. It may change only while en is low, and the
mode register loads it only on the step from OFF to REF, at least a period
after en rises, so it is steady at every edge that loads it. It takes en's 5 ns
bound to the register's input. With no input delay on the port, OpenSTA makes
no hold check from it, and none is needed, so the SDC carries no hold exception
for it. mode loads on that step, not on en's release, so en's release still
changes only en_meta's input and its exception stays true.

## Results

From `make seq` (`bash flow/seq_netlist.sh build/seq/bh_seq.spice build/flow/seq`),
with the mode register. The flow's command bench in signoff (`signoff sim
signoff/bursthold.toml seq_flow --out build/sim/seq_flow`, 70 s) gave the same
figures, and its routed netlist, written by seq_spice.py, equals the committed
one byte for byte. An earlier run with a hold exception on bottom_plate, which
found no check to apply to, gave the same netlist too.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 4.3963 | flow_setup, at least 0 |
| hold_slack_ns | 0.0150 | flow_hold, at least 0 |
| violations | 0 (detailed-route DRC 0, antenna 0, unrouted nets 0) | flow_violations, exactly 0 |

The worst setup slack is en's 5 ns bound at the slow corner: 0.301 ns from the
port to the RESET_B pins (mode, count[2], state[2]) and 0.302 ns of recovery
time. bottom_plate reaches the mode register's input through three gates in
0.257 ns at the slow corner, 4.550 ns inside its bound. mode leaves its register
with 9.621 ns of setup slack against the 2 ns output delay, as bias_on, run and
ready do (9.578 to 9.609 ns). The worst hold check is en_meta to state[0] at
the fast corner, a direct Q-to-D connection, with 0.015 ns after the 0.1 ns
uncertainty. The next is count[4] onto itself with 0.090 ns. seq_electrical.rpt
lists no slew, capacitance or fanout violator.

The cell area is 962 um2, 57% of the 1696 um2 core, so the die stays at 50.40
by 49.14 um. The kit's KLayout DRC (run_drc.py, one thread, density left out
because the block is a part of the macro's tile) finds no error in 6_final.gds
in 19 s, and layout/rules.py passes it (LU.b farthest N+ 1.631 um from a tie,
no wide-line space violation). The kit's KLayout LVS (run_lvs.py, deep mode)
matches 6_final.gds with cells/bh_seq.spice over the kit's sg13g2_stdcell.cdl.

`make seq` took 68 s of wall time (76 s user, 17 s system).

Before the mode register, the block of ten registers gave setup 4.4213 ns, hold
0.0184 ns and no violation, with 864 um2 of cells (51%). With a buffer on en
(the SDC's driving cell on en as well as on clk), that block gave setup
4.2966 ns, hold 0.0245 ns and no violation. With the earlier die of 141 by
145 um and the platform's ring, the figures were setup 4.2988 ns, hold
0.0188 ns and no violation.

## Die and power grid

The platform's grid (flow/platforms/ihp-sg13g2/pdn.tcl) puts a TopMetal1 and
TopMetal2 ring 4.5 um outside a core of 100 um or more, which set the earlier
die of 141 by 145 um for a block of 871 um2 (962 um2 now). flow/orfs/pdn.tcl replaces it:

| layer | what | width, pitch |
|---|---|---|
| Metal1 | rails along the rows (followpins) | 0.44 um, the platform's |
| Metal4 | straps up the block, over all 11 rows, through Via1 to Via3 onto the rails | 1.2 um; VSS at x 9.24 and 29.40, VDD at 19.32 and 39.48 um |
| Metal5 | straps across the core, through Via4 onto the Metal4 straps | 1.64 um; VSS at y 6.78, 21.90 and 37.02, VDD at 14.34, 29.46 and 44.58 um |

Both strap layers are block pins (define_pdn_grid -pins {Metal4 Metal5}), so
the LEF abstract and the GDS label VDD and VSS on them. The analog blocks bring
their supplies out on Metal3 to Metal5, so the macro's supply straps can run on
TopMetal1 and drop onto them and onto the sequencer alike: over the block a
TopMetal1 strap lands on the Metal5 straps of its net with TopVia1 (1.64 um is
TopMetal1's own width, room for a via array). TopMetal1 and TopMetal2 stay
empty over the block. Signals route on Metal2 to Metal5 as before, so Metal5
over the block is not free for a strap of the macro; the straps end at the
core's edge, 4.80 um inside the die.

The die keeps 4.80 um to the left and right and 3.78 um below and above the
core for the pins. The core's corners are on the 0.48 by 3.78 um site grid, so
the floorplan keeps them as given (IFP-0101: core 4.80, 3.78 to 45.60, 45.36).

## Block outputs for the macro's layout

In FOLDER/results/ihp-sg13g2/bh_seq/base (build/flow/seq for the build):

| file | what |
|---|---|
| 6_final.gds | the block with the kit's cells merged in, top cell bh_seq, 50.40 by 49.14 um from (0, 0), pins labelled on Metal2 to Metal5 |
| bh_seq.lef | abstract: CLASS BLOCK, SIZE 50.4 BY 49.14, the pins below, Metal1 to Metal5 obstructed from y 3.56 up (-bloat_occupied_layers), TopMetal1 and TopMetal2 free |
| bh_seq_slow.lib, bh_seq_fast.lib | timing models at the two corners |
| 6_final_pg.v | every instance with its supply pins, which flow/seq_spice.py reads |
| 6_final.v, 6_final.def, 6_final.odb, 6_final.spef | the flow's own final views |

Pins, in um from the die's lower left corner. flow/orfs/pins.tcl places each
one with place_pin in the floorplan, so place_pins has none left to place. The
macro's layout routes the block's pins from its top and side edges and refuses
a pin on the bottom edge. clk, en, bias_on, ready and run keep the places that
the pin placer chose for the block of ten registers. bottom_plate is an input of
the macro and sits on the top edge beside bias_on. mode goes to bh_clkgen, so
it sits on the right edge below run, and run's escape keeps its track.

| pin | layer | edge | offset along the edge | shape |
|---|---|---|---|---|
| clk | Metal3 | left | y 34.08 | x 0 to 0.72, y 33.98 to 34.18 |
| en | Metal3 | left | y 36.00 | x 0 to 0.72, y 35.90 to 36.10 |
| bottom_plate | Metal2 | top | x 26.46 | x 26.36 to 26.56, y 48.42 to 49.14 |
| bias_on | Metal2 | top | x 29.82 | x 29.72 to 29.92, y 48.42 to 49.14 |
| ready | Metal2 | top | x 33.18 | x 33.08 to 33.28, y 48.42 to 49.14 |
| mode | Metal3 | right | y 15.84 | x 49.68 to 50.40, y 15.74 to 15.94 |
| run | Metal3 | right | y 17.76 | x 49.68 to 50.40, y 17.66 to 17.86 |
| VDD | Metal5 | straps | | x 4.80 to 45.60; y 13.52 to 15.16, 28.64 to 30.28, 43.76 to 45.40 |
| VDD | Metal4 | straps | | y 3.56 to 45.58; x 18.72 to 19.92, 38.88 to 40.08 |
| VSS | Metal5 | straps | | x 4.80 to 45.60; y 5.96 to 7.60, 21.08 to 22.72, 36.20 to 37.84 |
| VSS | Metal4 | straps | | y 3.56 to 45.58; x 8.64 to 9.84, 28.80 to 30.00 |

## Routed and simulated netlists

The macro benches simulate the routed block (cells/bh_seq.spice). Before, they
simulated a Yosys mapping of the same RTL (flow/seq_netlist.sh then, 42 cells). The
routed block comes from the flow's own synthesis (its ABC speed script, no
opt_merge -share_all) and from placement, clock tree and repair:

| cell | Yosys mapping (before) | routed, ten registers | routed, with mode |
|---|---|---|---|
| sg13g2_dfrbpq_1 | 10 | 10 | 11 |
| sg13g2_nand2_1 | 5 | 16 | 17 |
| sg13g2_nand2b_1 | 6 | 7 | 9 |
| sg13g2_nor2_1 | 13 | 4 | 5 |
| sg13g2_nor2b_1 | 4 | 3 | 3 |
| sg13g2_and2_1 | 3 | 1 | 1 |
| sg13g2_or2_1 | 0 | 5 | 5 |
| sg13g2_inv_1 | 1 (clock) | 10 (clock) | 13 (11 clock, 1 dummy load, 1 logic) |
| sg13g2_buf_1, clock tree | 0 | 3 | 3 |
| sg13g2_tiehi (en_meta's input) | 0 | 1 | 1 |
| cells without fill | 42 | 60 | 68 |
| fill (fill_1, _2, _4, _8) | 0 | 98 (23, 18, 14, 43) | 96 (19, 25, 20, 32) |
| decap, antenna diode, tap | 0 | 0 | 0 |

The flow's synthesis leaves one clock inverter, and the clock tree step
(repair_clock_inverters) copies it beside each register. The mode register
adds its flop, its clock inverter and five gates that load bottom_plate when
en_meta is high and state[0] low and keep mode otherwise (an inverter, a
nor2, a nand2 and two nand2b). The clock tree balances its two leaves, of six
and five clock inverters, with a dummy load, an inverter whose output drives
nothing (doc/notes/seq-clock-dummy-load.md). en drives its eleven RESET_B pins
directly (see Constraints). The routed gate netlist (6_final.v with the kit's
Verilog models) passes the sequencer's RTL bench and reset test
(doc/notes/seq-routed-netlist.md).

## Hold repair without delay cells

With HOLD_SLACK_MARGIN = 0.05 the flow reported "Unable to repair all hold
checks within margin" (RSZ-0064) after clock tree synthesis and after global
routing, at 0.021 and 0.022 ns on state[0]. An interactive repair_timing -hold
run on 4_1_cts.odb inserted sg13g2_dlygate4sd3_1 when delay cells were allowed,
and inserted nothing when they were kept out as in config.mk, although
sg13g2_buf_1 was allowed. HOLD_SLACK_MARGIN is now 0 and the 0.1 ns clock
uncertainty is the hold margin. The final hold slack was 0.0188 ns on the
earlier die, 0.0184 ns on this die with ten registers, and is 0.0150 ns with
the mode register.

## Requirements for CI

| tool or package | use |
|---|---|
| OpenROAD-flow-scripts in $FLOW_HOME, with its ihp-sg13g2 platform | the flow, its Liberty, LEF and GDS |
| yosys with read_slang | synthesis |
| openroad | every flow step and the final timing and checks |
| klayout | the flow's GDS merge |
| make, time, coreutils, grep, sed, bash (Debian) | the flow's make files and step timing, and the script |
| python3 with PyYAML (Debian python3-yaml, where PYTHON_EXE is not set) | the flow's defaults and step summaries |
