#------------------------------------------------------------------------------
# Makefile
# Builds the logic library and runs benches and tests
#------------------------------------------------------------------------------

LOGIC_DIR   := build/logic
LOGIC_LIB   := $(LOGIC_DIR)/channel_cosim.so
LOGIC_SRC   := rtl/channel_cosim.sv rtl/channel_logic.sv
CONFIG      := signoff/channel.toml
PYTHON      ?= python3

.PHONY: all logic conversion signoff test clean

all: logic model logic-bench layout

logic: $(LOGIC_LIB)

# vlnggen names its output after a .v source, so the library is renamed.
$(LOGIC_LIB): $(LOGIC_SRC)
	rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice vlnggen -- --top-module channel_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_SRC)) > vlnggen.log 2>&1 \
		|| (cat vlnggen.log; exit 1)
	test -f $(LOGIC_DIR)/.so || (cat $(LOGIC_DIR)/vlnggen.log; exit 1)
	mv $(LOGIC_DIR)/.so $@

include benches/logic.mk
include flow/flow.mk

# Real-number model and its window bench, Verilator
MODEL_DIR := build/model
MODEL_SRC := rtl/channel_logic.sv rtl/channel_model.sv benches/model_bench.sv

.PHONY: model
model: $(MODEL_DIR)/model_bench

$(MODEL_DIR)/model_bench: $(MODEL_SRC)
	rm -rf $(MODEL_DIR)/objects && mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wno-fatal -O2 --top-module model_bench \
		-Mdir $(MODEL_DIR)/objects $(MODEL_SRC) > $(MODEL_DIR)/verilator.log 2>&1 \
		|| (cat $(MODEL_DIR)/verilator.log; exit 1)
	cp $(MODEL_DIR)/objects/Vmodel_bench $@

# Layout of the core, and its picture in doc/
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

# Magic ends with status 0 after a script error, so the GDS is checked.
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	test -s $@ || (cat build/layout/magic.log; exit 1)

layout-png: build/layout/core.gds
	klayout -zz -rd gds=$< -rd png=doc/core_layout.png -r layout/png.py

# Main job: the channel converting at the typical corner
conversion: logic
	signoff sim $(CONFIG) conversion --corner tt

signoff: logic
	signoff run $(CONFIG) -j $$(nproc)

test: logic
	$(PYTHON) -m pytest -q tests

# Trim's count readings against latched readings and a long record, at
# every corner and mismatch sample, outside CI; figures in
# build/trim_method.log, runs in build/trim_method
# Mismatch samples run at tt only, as in signoff run.
.PHONY: trim-method
trim-method: logic layout
	mkdir -p build
	{ signoff sim studies/trim_method.toml trim_method --corner tt \
		--out build/trim_method/tt -j $$(nproc) && \
	  signoff sim studies/trim_method.toml trim_method --corner ss_cold,ff_hot --samples 0 \
		--out build/trim_method/ends -j $$(nproc); } > build/trim_method.log 2>&1; \
		status=$$?; cat build/trim_method.log; exit $$status

# Trim record: the search at every sign-off corner, written into
# benches/trim_codes.txt; runs in build/trim_record
.PHONY: trim-record
trim-record: logic layout
	rm -rf build/trim_record
	signoff sim studies/trim_record.toml trim_record --corner tt,ss_cold,ff_hot --samples 0 \
		--out build/trim_record -j 3
	$(PYTHON) scripts/trim_record.py build/trim_record/spec/values.csv

# Input charge noise estimate by .noise, and the poly segment's noise,
# outside CI; figures in build/noise.log, runs in build/noise
.PHONY: noise
noise: layout
	mkdir -p build
	signoff sim studies/noise.toml noise poly_noise --corner tt,ss_cold,ff_hot \
		--out build/noise > build/noise.log 2>&1; \
		status=$$?; cat build/noise.log; exit $$status

# Block benches at each corner crossing, outside CI; figures in
# build/crossings.log, runs in build/crossings
CROSSINGS := ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
BLOCK_BENCHES := ota offset_dac steering reset_switch comparator pulse_driver trim_string \
	loop_gain

.PHONY: crossings
crossings: layout
	mkdir -p build
	signoff sim crossings/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) \
		--out build/crossings -j $$(nproc) > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
