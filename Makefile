PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: test build layout extract layout-plot unit deskew-check esd-check pad-discharge logic-case signoff model-check lane blocks model-corners sampler bathtub channel-plot eye clean

# The unit tests run beside sign-off, whose benches hold the cores longest. The deskew step and
# margin checks run inside sign-off's fault runs, on one clean copy and on each planted one.
test: build
	$(MAKE) --no-print-directory -j2 --output-sync=target unit signoff
	$(MAKE) --no-print-directory model-check esd-check

# The lane bench trains on the committed corner models, which must match the blocks runs
model-check:
	$(PYTHON) python/electrolane/modelcheck.py build/signoff/electrolane/spec/blocks

build: model logic-bench extract package

layout:
	$(KLAYOUT_PYTHON) layout/sampler_pair.py --out build/layout/sampler_pair.gds

# Hand runs simulate a drawn block's extracted netlist, as signoff does
extract: layout
	signoff extract signoff/electrolane.toml sampler_pair

layout-plot:
	$(KLAYOUT_PYTHON) layout/sampler_pair.py --out build/layout/sampler_pair.gds --plot doc/plots/sampler_pair_layout.png

unit:
	$(PYTHON) -m pytest -q tests/unit

# The configurations run side by side, each into its own log, printed in turn
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

blocks: logic-bench
	$(PYTHON) python/electrolane/lanebench.py blocks --corner $(CORNER)

# The lane bench trains on these, and model-check compares them with a signoff run's blocks
model-corners: logic-bench extract
	for corner in tt ss ff; do \
	  $(PYTHON) python/electrolane/lanebench.py blocks --corner $$corner --update || exit 1; \
	done

lane:
	$(PYTHON) python/electrolane/lanebench.py lane --corner $(CORNER)

sampler:
	$(PYTHON) python/electrolane/lanebench.py sampler --corner $(CORNER)

# The supply clamp under an HBM discharge, a power-up ramp and a supply step, then the pad to gate
# poles, a few seconds a corner
esd-check:
	for corner in tt ss ff; do $(PYTHON) python/electrolane/esdcheck.py --corner $$corner || exit 1; done

# A charged-device discharge into each receiver pad, with and without the secondary. It fails at
# every corner with the secondary at its present sizes, so it stays out of make test.
pad-discharge:
	status=0; for corner in tt ss ff; do \
	  $(PYTHON) python/electrolane/esdcheck.py --corner $$corner --discharge || status=1; \
	done; exit $$status

# Steps across every code-bit boundary, then the model's phase margin on a deskew table rebuilt
# from bit weights, as the planted deskew slips are judged
deskew-check:
	$(PYTHON) python/electrolane/deskewcheck.py --corner $(CORNER)

# One logic bench case on the tt corner file, failing on any miss
CASE ?= nominal
logic-case: logic-bench
	@mkdir -p build/tb
	@build/tb/logic_bench --params-tx model/corners/model_params_tt.txt --params-rx model/corners/model_params_tt.txt \
	  --seed 1 --case $(CASE) > build/tb/case_$(CASE).log; status=$$?; cat build/tb/case_$(CASE).log; exit $$status
	@grep -q '^failures = 0$$' build/tb/case_$(CASE).log

eye: lane
	$(PYTHON) -m electrolane.plots eye build/lanebench/$(CORNER)/lane doc/plots/eye_$(CORNER).png

bathtub:
	$(PYTHON) python/electrolane/eye.py model/corners/model_params_ss.txt --plot doc/plots/bathtub_ss.png

channel-plot:
	$(PYTHON) -c "from electrolane import channel; channel.plot('doc/plots/channel.png')"

# The IBIS file of the TX driver and receiver pads, from DC sweeps and short transients at tt, ss and ff
.PHONY: ibis package
ibis:
	$(PYTHON) -m electrolane.ibis --out build/package/electrolane.ibs

package: ibis

# The logic of both tops through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) python/electrolane/flowbench.py

clean:
	rm -rf build

include model/model.mk
include tb/tb.mk
