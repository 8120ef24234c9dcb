PYTHON_EXE ?= python3
DRAWN := bh_core bh_follower bh_bias bh_clkgen

.PHONY: layout layout-rules layout-png

# each drawn cell, and its extracted netlist with parallel fingers merged, which the benches simulate
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/reduced/%.spice)

build/layout/%.gds: layout/%.py layout/drawing.py build/cells/%.spice
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/$*.py $@

build/reduced/%.spice: build/layout/%.gds build/cells/%.spice layout/reduce.py layout/extract.toml | setup
	signoff extract layout/extract.toml $*
	$(PYTHON) -m layout.reduce build/extracted/$*.spice $@ --schematic build/cells/$*.spice

layout-rules: $(DRAWN:%=build/layout/%.gds) | setup
	for gds in $^; do $(PYTHON) -m layout.rules $$gds || exit 1; done

# small enough to keep in doc/; the follower's dense finger rows need a narrower picture
PNG_WIDTH_bh_core := 1600
PNG_WIDTH_bh_follower := 760
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ $(or $(PNG_WIDTH_$*),1200)
	@test $$(stat -c %s $@) -lt 153600 || { echo "$@ is 150 kB or more"; exit 1; }
