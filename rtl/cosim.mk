# Sequencer for d_cosim and its logic testbench, run from the project root

COSIM_RTL  := rtl/lubiq_seq.sv rtl/lubiq_seq_cosim.sv
COSIM_WORK := build/cosim/lubiq_seq_work
LOGIC_DIR  := build/logic

.PHONY: logic-test

# Verilated library
# vlnggen names its output after the first .v source and writes a bare ".so" for
# .sv sources, so we build in a scratch folder and move whatever library it left.
# --timescale covers lubiq_seq, which has none, because Verilator stops on a mix.
# A reset held low from time zero takes effect at the first clock edge, because
# Verilator sees no negedge at start-up. We keep it that way. With --x-initial-edge
# the outputs would start at 1, and the shim, which keeps its last outputs across
# runs in one ngspice process, would then miss a bit that ended the previous run high.
build/cosim/lubiq_seq.so: $(COSIM_RTL) rtl/cosim.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --timescale 1ns/1ps \
	  --top-module lubiq_seq_cosim $(abspath $(COSIM_RTL)) < /dev/null
	library=$$(find $(COSIM_WORK) -maxdepth 1 -name '*.so' | head -n 1); \
	  test -n "$$library" && mv "$$library" $@

# Logic testbench
$(LOGIC_DIR)/lubiq_seq_tb.vvp: rtl/tb/lubiq_seq_tb.sv rtl/lubiq_seq.sv rtl/tb/lubiq_seq_checks.svh
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -I rtl/tb -o $@ $(filter %.sv,$^)

logic-test: $(LOGIC_DIR)/lubiq_seq_tb.vvp
	vvp -n $<
