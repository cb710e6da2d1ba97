# ctdsm build and checks

PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_PORTS := clk en dout pwr_on int_rst valid ovr vdd vss
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
export TMPDIR ?= /tmp

.PHONY: all build sim check test signoff pending loop crossings clean

all: build

build: build/seq/ctdsm_seq.vvp build/seq/ctdsm_seq_gates.spice

# Compile the sequencer for co-simulation in ngspice
build/seq/ctdsm_seq.vvp: rtl/ctdsm_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ctdsm_seq -o $@ \
	  $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $<

# Synthesise the sequencer and write its gates as a SPICE subcircuit
build/seq/ctdsm_seq_gates.json: rtl/ctdsm_seq.sv scripts/synth_seq.tcl
	mkdir -p $(@D)
	SEQ_OUT=$(@D) yosys -q -l $(@D)/synth.log -c scripts/synth_seq.tcl

build/seq/ctdsm_seq_gates.spice: build/seq/ctdsm_seq_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  --top ctdsm_seq --ports "$(SEQ_PORTS)" -o $@

loop:
	$(PYTHON) model/loop.py

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI (make -j2 crossings)
CROSSING_BENCHES ?= startup comp_delay dac_charge gain gm1_hd3 loops
CROSSING_CORNERS ?= ss_cold_low ff_hot_low ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
CROSSING_SOURCES := circuits benches measure signoff crossings

crossings: $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py $(CROSSING_LOGS) -o doc/crossings.rst

# Keep every log with its command, commit and exit status, because a failed run is recorded too
.SECONDEXPANSION:
build/crossings/%.log: crossings/ctdsm_crossings.toml benches/$$(word 1,$$(subst ., ,$$*)).sp | build
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	  command="signoff sim crossings/ctdsm_crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$*"; \
	  commit=$$(git rev-parse --short=12 HEAD); \
	  git diff --quiet HEAD -- $(CROSSING_SOURCES) || commit="$$commit with local changes"; \
	  echo "$$command"; \
	  { echo "command: $$command"; echo "commit: $$commit"; $$command 2>&1; echo "exit: $$?"; } > $@

# Run the whole modulator at the typical corner
sim: build
	signoff sim signoff/ctdsm.toml modulator --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# Run every configuration at once, because together they take longer than CI allows one after another
signoff: build layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config (log build/signoff-$$(basename $$config .toml).log)"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build

# Draw the core from the schematic files (the GDS is never committed)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_SCHEMATIC := $(addprefix circuits/,ctdsm_core.spice ctdsm_int1.spice ctdsm_dac.spice ctdsm_pulse.spice)

.PHONY: layout layout-png

layout: build/layout/ctdsm_core.gds

build/layout/ctdsm_core.gds: layout/ctdsm_core.py layout/devices.py $(CORE_SCHEMATIC)
	$(KLAYOUT_PYTHON) layout/ctdsm_core.py -o $@

layout-png: build/layout/ctdsm_core.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< doc/ctdsm_core_layout.png
