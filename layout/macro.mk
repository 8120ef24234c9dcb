# the whole macro: the drawn leaf cells and the sequencer's routed block, with its LVS schematic
# and its extracted netlist, which the benches of signoff/macro.toml simulate
MACRO_SEQ := build/flow/seq/results/ihp-sg13g2/bh_seq/base

.PHONY: macro macro-signoff macro-rules macro-png

macro: build/macro/bursthold.gds build/macro/bursthold.lef build/macro/bursthold.spice build/reduced/bursthold.spice

# the sequencer's flow runs once, for its netlist (build/seq/bh_seq.spice), and leaves its GDS there
$(MACRO_SEQ)/6_final.gds: build/seq/bh_seq.spice
	@test -f $@ || { echo "$@ is missing: remove build/seq/bh_seq.spice and run make seq"; exit 1; }

# the script writes the LEF abstract beside the GDS
build/macro/bursthold.gds build/macro/bursthold.lef &: layout/bursthold.py layout/drawing.py \
		$(DRAWN:%=build/layout/%.gds) $(MACRO_SEQ)/6_final.gds
	$(PYTHON_EXE) layout/bursthold.py build/macro/bursthold.gds

# xschem comments out its .subckt and .ends lines; the kit's cells come from the kit
build/macro/bursthold.spice: spice/bursthold.spice $(DRAWN:%=build/cells/%.spice) build/seq/bh_seq.spice
	{ echo "* bursthold LVS schematic, written by layout/macro.mk"; \
	  grep -v '^\.end$$' spice/bursthold.spice; \
	  for cell in $(DRAWN:%=build/cells/%.spice); do \
	    sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$cell; \
	  done; \
	  cat build/seq/bh_seq.spice; } > $@

# flat, wires between the blocks included, with the parallel fingers merged as in the leaf cells
build/reduced/bursthold.spice: build/macro/bursthold.gds build/macro/bursthold.spice layout/reduce.py \
		work/draw_macro.toml | setup
	signoff extract work/draw_macro.toml bursthold
	$(PYTHON) -m layout.reduce build/extracted/bursthold.spice $@ --schematic build/macro/bursthold.spice

macro-signoff: build/macro/bursthold.gds build/macro/bursthold.lef build/macro/bursthold.spice
	signoff run work/draw_macro.toml --only drc,lvs,pex,lef

macro-rules: build/macro/bursthold.gds | setup
	$(PYTHON) -m layout.rules $<

# layout-rules walks its prerequisites, so the macro joins the leaf cells there
layout-rules: build/macro/bursthold.gds

macro-png: doc/bursthold_layout.png

doc/bursthold_layout.png: build/macro/bursthold.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1200
	@test $$(stat -c %s $@) -lt 153600 || { echo "$@ is 150 kB or more"; exit 1; }
