# lubiq_seq through the stock OpenROAD flow, then timed at slow and fast

.PHONY: flow

# The bench runs the flow into its own folder and prints the flow rows' figures.
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py
