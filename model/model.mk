# Model parameters from the model bench, and the long records through the model

MODEL_CORNERS := typical slow fast
MODEL_RUNS    := build/model/runs

.PHONY: model-params model-sweep model-spectrum

# The model bench at both ranges of each corner, two runs at a time, with every
# code in its trim for make model-sweep. Both runs
# of a corner write the parameter file from the same block decks, so the two
# copies must agree before one is committed.
model-params: all
	mkdir -p $(MODEL_RUNS) rtl/model
	for corner in $(MODEL_CORNERS); do \
	  start=$$(date +%s); \
	  LUBIQ_MODEL_EVERY_CODE=1 signoff sim signoff/lubiq.toml model --corner $$corner --samples 0 -j 2 \
	    --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1 \
	    || { echo "signoff sim model at $$corner exited $$?, see $(MODEL_RUNS)/$$corner.log"; exit 1; }; \
	  grep '^model ' $(MODEL_RUNS)/$$corner.log; \
	  set -- $(MODEL_RUNS)/$$corner/spec/model/$${corner}_bw_khz_*/lubiq_$$corner.params; \
	  { test $$# -eq 2 && cmp -s "$$1" "$$2"; } \
	    || { echo "the model bench at $$corner left no pair of matching parameter files"; exit 1; }; \
	  cp "$$1" rtl/model/lubiq_$$corner.params; \
	  echo "model-params at $$corner: $$(( $$(date +%s) - start )) s"; \
	done

# Every code on both ranges, against the transistors of the runs above
model-sweep: model-params
	mkdir -p build/model
	$(PYTHON) model/sweep.py --runs $(MODEL_RUNS) --out build/model/sweep > build/model/sweep.log 2>&1; \
	  status=$$?; cat build/model/sweep.log; exit $$status

# Long spectrum at 100 kHz and a two-tone test, from the committed parameter files
model-spectrum:
	mkdir -p build/model
	$(PYTHON) model/spectrum.py --out build/model/spectrum > build/model/spectrum.log 2>&1; \
	  status=$$?; cat build/model/spectrum.log; exit $$status
