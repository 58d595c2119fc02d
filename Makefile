# Lubiq build, benches and checks

CELLS       := lubiq_gm lubiq_bias lubiq_dac lubiq_cap_bp lubiq_cap_lp
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON      ?= python3

.PHONY: all netlists cosim response check signoff test clean

all: netlists cosim benches/saturation.sp benches/quad_size.inc

include rtl/cosim.mk
include flow/flow.mk
include model/model.mk

# Schematics
xschem/lubiq_cap_bp.sch xschem/lubiq_cap_lp.sch &: xschem/gen_cap.py xschem/schematic_writer.py
	$(PYTHON) xschem/gen_cap.py

xschem/lubiq_dac.sch: xschem/gen_dac.py xschem/schematic_writer.py
	$(PYTHON) xschem/gen_dac.py

benches/saturation.sp benches/quad_size.inc &: benches/gen_saturation.py benches/gm_saturation.sp build/xschem/lubiq_gm.spice \
  build/xschem/lubiq_bias.spice build/xschem/lubiq_dac.spice spice/lubiq_core.spice
	$(PYTHON) benches/gen_saturation.py

# xschem can exit 0 without writing a netlist, so the file is checked.
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

netlists: $(NETLISTS)

cosim: build/cosim/lubiq_seq.so

# Filter response at typical
response: all
	signoff sim signoff/lubiq.toml trim --corner typical --samples 0
	$(PYTHON) scripts/plot_response.py build/signoff/lubiq.sim.trim build/response.png

# Everything built, every configuration signed off, then the project's tests
check: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(MAKE) logic-test
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Layout of lubiq_gm, drawn by Magic in batch, then extracted and matched.
# Magic waits at its prompt after a script error, so stdin is closed and the
# GDS is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

all: build/layout/lubiq_gm.gds

layout: build/layout/lubiq_gm.gds build/xschem/lubiq_gm.spice
	signoff extract signoff/lubiq_gm.toml

build/layout/lubiq_gm.gds: layout/lubiq_gm.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lubiq_gm.tcl < /dev/null > build/layout/lubiq_gm.log 2>&1
	test -s $@

# Each MIM size of the cell drawn alone and extracted, so that the capacitance
# report can take a MIM's own plate fringe off its net
build/layout/mim_plates/list: layout/mim_plate.tcl build/xschem/lubiq_gm.spice
	rm -rf build/layout/mim_plates
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_plate.tcl < /dev/null > build/layout/mim_plate.log 2>&1
	ls build/layout/mim_plates/mim_plate_*.spice > $@

# Net capacitances and pair balance of the extracted lubiq_gm for the
# datasheet, from the netlist of the last signoff run of signoff/lubiq_gm.toml
CAPS_RUN     := build/signoff/lubiq_gm
CAPS_PAIRS   := outp:outn v1p:v1n v2p:v2n tailp:tailn vra:vrb fay:fby
CAPS_COUPLES := v1p:outn v1n:outp v1p:outp v1n:outn v1p:v2n v1n:v2p v1p:v2p v1n:v2n v1p:v1n v2p:v2n outp:outn

.PHONY: caps

caps: build/layout/mim_plates/list
	$(PYTHON) -m measure.wirecap $(CAPS_RUN)/netlists/lubiq_gm.spice --report $(CAPS_RUN)/report.json \
	  $(CAPS_PAIRS:%=--pair %) $(CAPS_COUPLES:%=--couple %) $$(sed 's/^/--plate /' $<) \
	  --command "make caps" --rst doc/lubiq_gm_caps.rst

# Crossings of supply, temperature and passives, recorded outside CI. Each
# bench takes its crossings in turn, so make -j 2 runs at most two simulations
# at once. The supply is given again with --at because rows held at 1.62 V
# would otherwise add a second run at every crossing.
CROSSINGS        := slow:1.62 fast_low_supply:1.62 slow_low_rc:1.62 fast_high_rc:1.98 fast_low_supply_high_rc:1.62
CROSSING_BENCHES := startup trim saturation stability wake function noise

.PHONY: crossings $(CROSSING_BENCHES:%=crossings-%)

crossings: $(CROSSING_BENCHES:%=crossings-%)
	$(PYTHON) scripts/crossings_table.py benches/crossings.toml build/crossings \
	  $(foreach crossing,$(CROSSINGS),$(firstword $(subst :, ,$(crossing)))) > build/crossings/table.rst

$(CROSSING_BENCHES:%=crossings-%): crossings-%: all
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; start=$$(date +%s); \
	  signoff sim benches/crossings.toml $* --corner $$corner --at vdd=$${crossing##*:} --samples 0 -j 1 \
	    --out build/crossings/$*_$$corner > build/crossings/$*_$$corner.log 2>&1 \
	    || echo "signoff sim $* at $$corner exited $$?"; \
	  echo "$* at $$corner: $$(( $$(date +%s) - start )) s"; \
	done

# Datasheet plots, from the last whole sign-off run (make signoff) and the last
# make model-sweep
.PHONY: plots

plots:
	$(PYTHON) scripts/plot_response.py build/signoff/lubiq doc/response.png
	$(PYTHON) scripts/plot_datasheet.py build/signoff/lubiq doc
	$(PYTHON) scripts/plot_codes.py build/model/sweep/sweep.csv doc/codes.png

# Datasheet sweeps, recorded outside CI in doc/sweeps.rst: THD against level,
# cutoff against supply at a fixed code, and the figure of merit. Each signoff
# sim runs at most SWEEP_JOBS simulations at once, so run make without -j. The
# tables and plots are written into doc/.
SWEEPS         := build/sweeps
SWEEP_JOBS     ?= 2
THD_LEVELS     := 0.2,0.4,0.6,0.8,1.0
SWEEP_SUPPLIES := 1.62,1.71,1.80,1.89,1.98
SWEEP_CORNERS  := typical slow fast
SWEEP_RANGES   := 500 1000
THD_SIM        := signoff sim benches/sweeps.toml thd_level --corner typical --at bw_khz=500 --at vpp=$(THD_LEVELS) \
                  --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)/thd
TRIM_SIM        = signoff sim signoff/lubiq.toml trim --corner $(1) --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)/supply/trim_$(1)
CUTOFF_SIM      = signoff sim benches/sweeps.toml supply_cutoff --corner $(1) --at bw_khz=$(2) --at trim_code=$(3) \
                  --at vdd=$(SWEEP_SUPPLIES) --samples 0 -j $(SWEEP_JOBS) --out $(SWEEPS)/supply/cutoff_$(1)_$(2)
FOM_SIM         = signoff sim signoff/lubiq.toml $(1) --corner typical --samples 0 -j 1 --out $(SWEEPS)/$(1)

.PHONY: sweeps sweep-thd sweep-supply sweep-fom

sweeps: sweep-supply sweep-fom

# The thd bench at each level, typical, 500 kHz range, each run trimmed
sweep-thd: all
	mkdir -p $(SWEEPS)
	start=$$(date +%s); \
	  $(THD_SIM) > $(SWEEPS)/thd.log 2>&1 || { echo "signoff sim thd_level exited $$?, see $(SWEEPS)/thd.log"; exit 1; }; \
	  echo "sweep-thd runs: $$(( $$(date +%s) - start )) s"
	$(PYTHON) scripts/sweep_tables.py thd $(SWEEPS)/thd --levels $(THD_LEVELS) --command "$(THD_SIM)" \
	  --csv $(SWEEPS)/thd.csv --rst doc/sweep_thd.rst
	$(PYTHON) scripts/plot_sweeps.py thd $(SWEEPS)/thd.csv doc/sweep_thd.png

# At each corner the trim bench at the corner's own supply, then on each range
# the cutoff at its trimmed code at every supply
sweep-supply: all
	mkdir -p $(SWEEPS)/supply
	start=$$(date +%s); \
	for corner in $(SWEEP_CORNERS); do \
	  $(call TRIM_SIM,$${corner}) > $(SWEEPS)/supply/trim_$$corner.log 2>&1 \
	    || { echo "signoff sim trim at $$corner exited $$?, see $(SWEEPS)/supply/trim_$$corner.log"; exit 1; }; \
	  for khz in $(SWEEP_RANGES); do \
	    code=$$($(PYTHON) scripts/sweep_tables.py code $(SWEEPS)/supply/trim_$$corner $$corner $$khz) || exit 1; \
	    $(call CUTOFF_SIM,$${corner},$${khz},$${code}) > $(SWEEPS)/supply/cutoff_$${corner}_$$khz.log 2>&1 \
	      || { echo "signoff sim supply_cutoff at $$corner, $$khz kHz exited $$?, see $(SWEEPS)/supply/cutoff_$${corner}_$$khz.log"; exit 1; }; \
	  done; \
	done; \
	echo "sweep-supply runs: $$(( $$(date +%s) - start )) s"
	$(PYTHON) scripts/sweep_tables.py supply $(SWEEPS)/supply --corners "$(SWEEP_CORNERS)" --ranges "$(SWEEP_RANGES)" --supplies $(SWEEP_SUPPLIES) \
	  --trim-command "$(call TRIM_SIM,CORNER)" --cutoff-command "$(call CUTOFF_SIM,CORNER,RANGE,CODE)" \
	  --csv $(SWEEPS)/supply.csv --rst doc/sweep_supply.rst
	$(PYTHON) scripts/plot_sweeps.py supply $(SWEEPS)/supply.csv doc/sweep_supply.png

# Power (1 MHz range, code 16) and noise (500 kHz range, trimmed) at typical,
# with the top of the range from the THD sweep
sweep-fom: sweep-thd
	start=$$(date +%s); \
	for bench in power noise; do \
	  $(call FOM_SIM,$$bench) > $(SWEEPS)/$$bench.log 2>&1 \
	    || { echo "signoff sim $$bench exited $$?, see $(SWEEPS)/$$bench.log"; exit 1; }; \
	done; \
	echo "sweep-fom runs: $$(( $$(date +%s) - start )) s"
	$(PYTHON) scripts/sweep_tables.py fom --thd $(SWEEPS)/thd.csv --power $(SWEEPS)/power --noise $(SWEEPS)/noise \
	  --power-command "$(call FOM_SIM,power)" --noise-command "$(call FOM_SIM,noise)" --rst doc/sweep_fom.rst
