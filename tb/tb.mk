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
CORNER_FILES ?= model/corners
# RX corner file, then the TX file of the opposite supply and resistor corner
LOGIC_RUNS ?= tt:ss ss:ff ff:ss

RTL_SOURCES := rtl/el_pkg.sv $(filter-out rtl/el_pkg.sv,$(sort $(wildcard rtl/*.sv)))
BENCH_BINARY ?= build/tb/logic_bench
BENCH_OBJ ?= build/tb/obj

.PHONY: logic logic-bench logic-unit reset-test rtl-check training-plot

logic-bench: $(BENCH_BINARY)

# The binary is renamed into place, because a copy over one that a bench is running fails.
# Verilator's own make does not see the model library, so its old link is removed first.
$(BENCH_BINARY): $(RTL_SOURCES) tb/logic_bench_top.sv tb/logic_bench.cpp $(MODEL_LIB)
	mkdir -p $(BENCH_OBJ)
	rm -f $(BENCH_OBJ)/logic_bench
	$(VERILATOR) --cc --exe --build -O3 -j 2 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module logic_bench_top -Mdir $(BENCH_OBJ) \
	  -CFLAGS "-O2 -std=c++17 -I$(abspath $(MODEL_INCLUDE))" \
	  -LDFLAGS "$(abspath $(MODEL_LIB)) -lm" \
	  $(RTL_SOURCES) tb/logic_bench_top.sv tb/logic_bench.cpp -o logic_bench
	cp $(BENCH_OBJ)/logic_bench $@.new && mv $@.new $@

# model/model.mk has the rule when the top Makefile includes it
ifndef MODEL_LANE
$(MODEL_LIB): $(wildcard model/*.cpp model/*.h)
	$(MAKE) -f model/model.mk model
endif

# A run that stops early, prints no figure, or prints an unknown bit or a failed check fails
reset-test:
	@mkdir -p build/tb
	@$(IVERILOG) -g2012 -o build/tb/reset_test.vvp $(RTL_SOURCES) tb/reset_test.sv 2> build/tb/reset_test_build.log \
	  || { cat build/tb/reset_test_build.log; exit 1; }
	@$(VVP) -n build/tb/reset_test.vvp > build/tb/reset_test.log; status=$$?; cat build/tb/reset_test.log; exit $$status
	@grep -q '^reset_unknown_outputs = 0$$' build/tb/reset_test.log

logic-unit:
	@mkdir -p build/tb
	@$(IVERILOG) -g2012 -o build/tb/unit_test.vvp $(RTL_SOURCES) tb/unit_test.sv 2> build/tb/unit_test_build.log \
	  || { cat build/tb/unit_test_build.log; exit 1; }
	@$(VVP) -n build/tb/unit_test.vvp > build/tb/unit_test.log; status=$$?; cat build/tb/unit_test.log; exit $$status
	@grep -q '^unit_test_failures = 0$$' build/tb/unit_test.log

logic: $(BENCH_BINARY) reset-test
	@mkdir -p $(LOGIC_OUT); status=0; \
	for run in $(LOGIC_RUNS); do \
	  rx=$${run%%:*}; tx=$${run##*:}; \
	  echo "RX $(CORNER_FILES)/model_params_$$rx.txt, TX $(CORNER_FILES)/model_params_$$tx.txt"; \
	  $(BENCH_BINARY) --params-tx $(CORNER_FILES)/model_params_$$tx.txt --params-rx $(CORNER_FILES)/model_params_$$rx.txt \
	    --seed $(LOGIC_SEED) > $(LOGIC_OUT)/bench_$$rx.log || status=1; \
	  cat $(LOGIC_OUT)/bench_$$rx.log; \
	  grep -q '^failures = 0$$' $(LOGIC_OUT)/bench_$$rx.log || status=1; \
	done; exit $$status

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
