PYTHON_EXE ?= python3

.PHONY: layout layout-rules layout-png

layout: build/layout/bh_core.gds

build/layout/bh_core.gds: layout/bh_core.py build/cells/bh_core.spice
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/bh_core.py $@

layout-rules: build/layout/bh_core.gds | setup
	$(PYTHON) -m layout.rules $<

# small enough to keep in doc/
layout-png: doc/bh_core_layout.png

doc/bh_core_layout.png: build/layout/bh_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1600
	@test $$(stat -c %s $@) -lt 153600 || { echo "$@ is 150 kB or more"; exit 1; }
