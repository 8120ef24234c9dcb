# sequencer through the stock OpenROAD flow, from the RTL every time
.PHONY: seq-flow

seq-flow:
	bash flow/seq_flow.sh build/flow/seq
