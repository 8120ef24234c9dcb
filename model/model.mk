.PHONY: model-bench model-spectra model-bottom model-bottom-spectra

# outside CI: the model bench at the three corners, and the spectra for the datasheet from that run
MODEL_RUN := build/model-spectra
MODEL_CORNERS := typical slow fast

model-bench: all
	@mkdir -p build
	signoff sim signoff/bursthold.toml model --corner typical,slow,fast -j 3 --out $(MODEL_RUN) > $(MODEL_RUN).log

model-spectra: model-bench
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) -m model.plot_spectra $(MODEL_RUN)/spec/model/$$corner --corner $$corner --out doc/spectrum_$$corner.png || exit 1; \
	  test $$(stat -c %s doc/spectrum_$$corner.png) -lt 61440 || { echo "doc/spectrum_$$corner.png is 60 kB or more"; exit 1; }; \
	done

# outside CI: the second sampling mode, fitted and compared by the same bench in that mode; its
# configuration reads only the leaf cells and the committed sequencer netlist, so it needs no macro
MODEL_BOTTOM_RUN := build/model-bottom

model-bottom: cells layout
	@mkdir -p build
	signoff sim work/model_bottom.toml model_bottom --corner typical,slow,fast -j 3 --out $(MODEL_BOTTOM_RUN) > $(MODEL_BOTTOM_RUN).log

model-bottom-spectra: model-bottom
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) -m model.plot_spectra $(MODEL_BOTTOM_RUN)/spec/model_bottom/$$corner --corner $$corner --mode bottom \
	    --out doc/spectrum_bottom_$$corner.png || exit 1; \
	  test $$(stat -c %s doc/spectrum_bottom_$$corner.png) -lt 61440 || { echo "doc/spectrum_bottom_$$corner.png is 60 kB or more"; exit 1; }; \
	done
