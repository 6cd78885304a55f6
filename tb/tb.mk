PYTHON ?= python3
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
MODEL_LIB ?= build/model/libelectrolane_model.a
MODEL_INCLUDE ?= model
PARAMS_TX ?= tests/cases/model_params_test_slow.txt
PARAMS_RX ?= tests/cases/model_params_test.txt
LOGIC_SEED ?= 1
LOGIC_OUT ?= build/tb/logic

RTL_SOURCES := rtl/el_pkg.sv $(filter-out rtl/el_pkg.sv,$(sort $(wildcard rtl/*.sv)))
BENCH_BINARY ?= build/tb/logic_bench
BENCH_OBJ ?= build/tb/obj

.PHONY: logic logic-bench logic-unit reset-test rtl-check training-plot

logic-bench: $(BENCH_BINARY)

$(BENCH_BINARY): $(RTL_SOURCES) tb/logic_bench_top.sv tb/logic_bench.cpp $(MODEL_LIB)
	mkdir -p $(BENCH_OBJ)
	$(VERILATOR) --cc --exe --build -O3 -j 2 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module logic_bench_top -Mdir $(BENCH_OBJ) \
	  -CFLAGS "-O2 -std=c++17 -I$(abspath $(MODEL_INCLUDE))" \
	  -LDFLAGS "$(abspath $(MODEL_LIB)) -lm" \
	  $(RTL_SOURCES) tb/logic_bench_top.sv tb/logic_bench.cpp -o logic_bench
	cp $(BENCH_OBJ)/logic_bench $@

# model/model.mk has the rule when the top Makefile includes it
ifndef MODEL_LANE
$(MODEL_LIB): $(wildcard model/*.cpp model/*.h)
	$(MAKE) -f model/model.mk model
endif

# A run that stops early or prints no figure fails; the figures themselves are judged elsewhere
reset-test:
	@mkdir -p build/tb
	@$(IVERILOG) -g2012 -o build/tb/reset_test.vvp $(RTL_SOURCES) tb/reset_test.sv 2> build/tb/reset_test_build.log \
	  || { cat build/tb/reset_test_build.log; exit 1; }
	@$(VVP) -n build/tb/reset_test.vvp > build/tb/reset_test.log; status=$$?; cat build/tb/reset_test.log; exit $$status
	@grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' build/tb/reset_test.log

logic-unit:
	@mkdir -p build/tb
	@$(IVERILOG) -g2012 -o build/tb/unit_test.vvp $(RTL_SOURCES) tb/unit_test.sv 2> build/tb/unit_test_build.log \
	  || { cat build/tb/unit_test_build.log; exit 1; }
	@$(VVP) -n build/tb/unit_test.vvp > build/tb/unit_test.log; status=$$?; cat build/tb/unit_test.log; exit $$status
	@grep -q '^unit_test_failures = 0$$' build/tb/unit_test.log

logic: $(BENCH_BINARY) reset-test
	@mkdir -p $(LOGIC_OUT)
	@$(BENCH_BINARY) --params-tx $(PARAMS_TX) --params-rx $(PARAMS_RX) --seed $(LOGIC_SEED) \
	  --trace $(LOGIC_OUT)/training_trace.txt > $(LOGIC_OUT)/bench.log; \
	  status=$$?; cat $(LOGIC_OUT)/bench.log; exit $$status
	@grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_OUT)/bench.log

training-plot: $(LOGIC_OUT)/training_trace.txt
	$(PYTHON) tb/training_plot.py $(LOGIC_OUT)/training_trace.txt doc/plots/training_trace.png

$(LOGIC_OUT)/training_trace.txt: $(BENCH_BINARY)
	mkdir -p $(LOGIC_OUT)
	$(BENCH_BINARY) --params-tx $(PARAMS_TX) --params-rx $(PARAMS_RX) --seed $(LOGIC_SEED) \
	  --case nominal --trace $@

rtl-check:
	mkdir -p build/tb
	TMPDIR=/tmp $(YOSYS) -q -l build/tb/rtl_check.log \
	  -p "read_slang $(RTL_SOURCES); hierarchy -check -top el_rx_top; synth -top el_rx_top" \
	  -p "design -reset; read_slang $(RTL_SOURCES); hierarchy -check -top el_tx_top; synth -top el_tx_top"
