PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: test build unit deskew-check logic-case signoff lane blocks sampler channel-plot eye clean

test: build unit deskew-check signoff

build: model logic-bench

unit:
	$(PYTHON) -m pytest -q tests/unit

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

blocks:
	$(PYTHON) python/electrolane/lanebench.py blocks --corner $(CORNER)

lane:
	$(PYTHON) python/electrolane/lanebench.py lane --corner $(CORNER)

sampler:
	$(PYTHON) python/electrolane/lanebench.py sampler --corner $(CORNER)

deskew-check:
	$(PYTHON) python/electrolane/deskewcheck.py --corner tt

# One logic bench case on the tt corner file, failing on any miss
CASE ?= nominal
logic-case: logic-bench
	@mkdir -p build/tb
	@build/tb/logic_bench --params-tx tests/cases/model_params_tt.txt --params-rx tests/cases/model_params_tt.txt \
	  --seed 1 --case $(CASE) > build/tb/case_$(CASE).log; status=$$?; cat build/tb/case_$(CASE).log; exit $$status
	@grep -q '^failures = 0$$' build/tb/case_$(CASE).log

eye: lane
	$(PYTHON) -m electrolane.plots eye build/lanebench/$(CORNER)/lane doc/plots/eye_$(CORNER).png

channel-plot:
	$(PYTHON) -c "from electrolane import channel; channel.plot('doc/plots/channel.png')"

clean:
	rm -rf build

include model/model.mk
include tb/tb.mk
