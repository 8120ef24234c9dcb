MODEL_PARAMS ?= tests/cases/seq_model_terms.txt

.PHONY: seq-sim seq-slips model-sim

# sequencer bench around the model in Icarus and Verilator, and the reset test
seq-sim:
	bash hdl/seq_sim.sh

# outside CI: deliberate one-line slips on copies of hdl/, and what the bench makes of each
seq-slips:
	bash hdl/seq_slips.sh

# a 4096-sample record of the model in both simulators, which must match sample for sample
model-sim:
	@mkdir -p build/model_sim
	bash hdl/run_model.sh icarus $(MODEL_PARAMS) 4096 1951 build/model_sim/icarus.txt
	bash hdl/run_model.sh verilator $(MODEL_PARAMS) 4096 1951 build/model_sim/verilator.txt
	cmp build/model_sim/icarus.txt build/model_sim/verilator.txt
