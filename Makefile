# grey-ring: converter benches, logic build and checks

CONFIG := signoff/grey_ring.toml
SIGNOFF := signoff
JOBS ?= 8
RTL := $(wildcard rtl/*.sv)

.PHONY: typ corners mc testmode logic-build synth test check clean

build/logic.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

logic-build: build/logic.vvp

synth: $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top grey_ring_logic; tee -o build/synth_stat.txt stat"
	cat build/synth_stat.txt

# whole converter at 0.80 V, typical
typ: build/logic.vvp
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/typ -j 1

corners: build/logic.vvp
	for corner in slow tt fast; do \
	  for bench in transfer ring loop supply; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$corner/$$bench -j 3 || exit 1; \
	  done; \
	done

mc: build/logic.vvp
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 20 --out build/mc -j $(JOBS)

# the transfer bench holds the forced-pin runs at 0.75 and 0.85 V
testmode: build/logic.vvp
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt --out build/testmode -j 1

test:
	python3 -m pytest -q tests

check: build/logic.vvp
	@start=$$(date +%s); \
	python3 -m pytest -q tests; tests=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); signoff=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "check took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	test $$tests -eq 0 -a $$signoff -eq 0

clean:
	rm -rf build
