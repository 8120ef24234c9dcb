export DESIGN_NAME = bh_seq
export DESIGN_NICKNAME = bh_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/hdl/bh_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/orfs/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners, from the platform's lists
export CORNERS = slow fast

# Single drive, no latches, scan flops or delay cells, and no cell with three or more devices in
# series (see doc/notes/stress-kit-cell-stacks.md). Tie and antenna cells stay usable because the
# flow places them. The drive patterns also match fill_2, fill_4 and fill_8, which
# filler_placement places all the same. For trial netlists only (flow/seq_netlist.sh),
# SEQ_TALL_STACKS=1 allows the tall stacks again and SEQ_DONT_USE adds patterns.
SEQ_TALL = \
	sg13g2_nor3* sg13g2_nor4* sg13g2_nand3* sg13g2_nand4* sg13g2_or3* sg13g2_or4* \
	sg13g2_and3* sg13g2_and4* sg13g2_a2* sg13g2_o21ai* sg13g2_mux* sg13g2_xor* sg13g2_xnor*
export DONT_USE_CELLS = \
	sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_decap_* sg13g2_dlygate* \
	sg13g2_sighold sg13g2_*lgcp_1 sg13g2_sdf* sg13g2_dlh* sg13g2_dll* \
	$(if $(filter 1,$(SEQ_TALL_STACKS)),,$(SEQ_TALL)) $(SEQ_DONT_USE)

# bias_on, run, ready and mode leave the flops directly, as in the simulated netlist
export DONT_BUFFER_PORTS = 1

# every pin placed by hand, none on the bottom edge
export IO_CONSTRAINTS = $(SEQ_ROOT)/flow/orfs/pins.tcl

# decap cells break rule M1.b and leak, so the rows get fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Die and core sized for the cells (871 um2 of them once routed, 51% of the core): 85 sites
# by 11 rows of 3.78 um, 40.80 by 41.58 um at (4.80, 3.78), in a die of 50.40 by 49.14 um. The
# core's corners lie on the site grid, so the floorplan keeps them as given. The margins hold
# the pins.
export DIE_AREA = 0 0 50.40 49.14
export CORE_AREA = 4.80 3.78 45.60 45.36

# no power ring: Metal1 rails with Metal4 and Metal5 straps, which are the block's supply pins
export PDN_TCL = $(SEQ_ROOT)/flow/orfs/pdn.tcl

# Liberty limits fanout to 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The resizer repairs hold here with sg13g2_dlygate4sd3_1 alone, and inserts nothing once delay
# cells are kept out, so a hold margin only leaves a warning. The clock uncertainty is the margin.
export HOLD_SLACK_MARGIN = 0

export OR_SEED = 7
export NUM_CORES = 2
