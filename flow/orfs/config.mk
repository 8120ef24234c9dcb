export DESIGN_NAME = bh_seq
export DESIGN_NICKNAME = bh_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/hdl/bh_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/orfs/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners, from the platform's lists
export CORNERS = slow fast

# The cells are those of flow/seq_netlist.sh (single drive, no stack taller than two, no latches,
# scan flops or delay cells). Tie and antenna cells stay usable because the flow places them. The
# drive patterns also match fill_2, fill_4 and fill_8, which filler_placement places all the same.
export DONT_USE_CELLS = \
	sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_decap_* sg13g2_dlygate* \
	sg13g2_sighold sg13g2_*lgcp_1 sg13g2_sdf* sg13g2_dlh* sg13g2_dll* \
	sg13g2_nor3* sg13g2_nor4* sg13g2_nand3* sg13g2_nand4* sg13g2_or3* sg13g2_or4* \
	sg13g2_and3* sg13g2_and4* sg13g2_a2* sg13g2_o21ai* sg13g2_mux* sg13g2_xor* sg13g2_xnor*

# bias_on, run and ready leave the flops directly, as in the simulated netlist
export DONT_BUFFER_PORTS = 1

# decap cells break rule M1.b and leak, so the rows get fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# The power ring needs a core of 100 um or more, 20 um inside the die. The core snaps inwards
# to the site grid, to 100.80 by 102.06 um at (20.16, 22.68).
export DIE_AREA = 0 0 141 145
export CORE_AREA = 20 20 121 125

# Liberty limits fanout to 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The resizer repairs hold here with sg13g2_dlygate4sd3_1 alone, and inserts nothing once delay
# cells are kept out, so a hold margin only leaves a warning. The clock uncertainty is the margin.
export HOLD_SLACK_MARGIN = 0

export OR_SEED = 7
export NUM_CORES = 2
