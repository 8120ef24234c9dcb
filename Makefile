XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := bh_core bh_follower bh_bias bh_clkgen
PYTHON ?= python3

.PHONY: all cells seq seq-update test dynamic signoff clean

all: cells seq

# leaf cells, netlisted by xschem
cells: $(LEAF_CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# sequencer, synthesised to kit cells
seq: build/seq/bh_seq.spice

build/seq/bh_seq.spice: hdl/bh_seq.sv flow/seq_netlist.sh
	@mkdir -p build/seq
	bash flow/seq_netlist.sh $@

seq-update: build/seq/bh_seq.spice
	cp $< cells/bh_seq.spice

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# main job: the dynamic bench at the typical corner
dynamic: all
	signoff sim signoff/bursthold.toml dynamic --corner typical

signoff: all
	signoff run signoff/bursthold.toml

clean:
	rm -rf build
