# sequencer through the stock OpenROAD flow, from the RTL every time, into the folder whose
# results (6_final.gds, bh_seq.lef, 6_final_pg.v) the build's netlist and the macro's layout read
.PHONY: seq-flow

seq-flow:
	bash flow/seq_flow.sh build/flow/seq
