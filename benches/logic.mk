#------------------------------------------------------------------------------
# logic.mk
# Builds the logic bench and the reset test
#------------------------------------------------------------------------------

LOGIC_BENCH_DIR := build/logic_bench
LOGIC_BENCH_SRC := rtl/channel_logic.sv rtl/channel_model.sv benches/logic_bench.sv
LOGIC_RESET_SRC := benches/logic_reset.sv rtl/channel_logic.sv

.PHONY: logic-bench
logic-bench: $(LOGIC_BENCH_DIR)/logic_bench $(LOGIC_BENCH_DIR)/logic_reset.vvp

# Self-checking bench around the model, Verilator
$(LOGIC_BENCH_DIR)/logic_bench: $(LOGIC_BENCH_SRC)
	rm -rf $(LOGIC_BENCH_DIR)/objects && mkdir -p $(LOGIC_BENCH_DIR)
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -O2 --top-module logic_bench \
		-Mdir $(LOGIC_BENCH_DIR)/objects $(LOGIC_BENCH_SRC) > $(LOGIC_BENCH_DIR)/verilator.log 2>&1 \
		|| (cat $(LOGIC_BENCH_DIR)/verilator.log; exit 1)
	cp $(LOGIC_BENCH_DIR)/objects/Vlogic_bench $@

# Reset test, Icarus. The bench comes first so that its timescale reaches the logic.
$(LOGIC_BENCH_DIR)/logic_reset.vvp: $(LOGIC_RESET_SRC)
	mkdir -p $(LOGIC_BENCH_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s logic_reset -o $@ $(LOGIC_RESET_SRC) > $(LOGIC_BENCH_DIR)/iverilog.log 2>&1 \
		|| (cat $(LOGIC_BENCH_DIR)/iverilog.log; exit 1)
