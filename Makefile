# grey-ring: converter benches, logic build and checks

CONFIG := signoff/grey_ring.toml
SIGNOFF := signoff
JOBS ?= 8
RTL := $(wildcard rtl/*.sv)

.PHONY: typ corners crossings mc testmode loop-step model-sndr logic-build synth flow datasheet test check clean

include layout/layout.mk

build/logic.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

logic-build: build/logic.vvp

synth: $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top grey_ring_logic; tee -o build/synth_stat.txt stat"
	cat build/synth_stat.txt

# stock OpenROAD flow of the logic, and the routed t and ck loads for the benches
flow:
	flow/run.sh
	python3 -m greyring.flow loads build/flow > build/routed_loads.cir
	mv build/routed_loads.cir benches/routed_loads.cir

# whole converter at 0.80 V, typical
typ: build/logic.vvp layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/typ -j 1

corners: build/logic.vvp layout
	for corner in slow tt fast; do \
	  for bench in transfer ring words loop supply; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$corner/$$bench -j 3 || exit 1; \
	  done; \
	done

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI
crossings: build/logic.vvp layout
	failed=0; \
	for corner in slow_hot fast_cold slow_high_supply fast_low_supply slow_cap_bcs fast_cap_wcs; do \
	  for bench in loop words; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench || failed=1; \
	  done; \
	  $(SIGNOFF) sim benches/crossings.toml mc --corner $$corner --samples 0 --out build/crossings/$$corner/mc || failed=1; \
	done; \
	exit $$failed

mc: build/logic.vvp layout
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 20 --out build/mc -j $(JOBS)

# the transfer run holds the forced-pin levels at 0.75 and 0.85 V
testmode: build/logic.vvp layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt --out build/testmode -j 1

# the loop's small input step with the ring running, against the loop bench's .ac at each corner, on the
# design and on a copy under build/ with the planted decap fault applied
LOOP_STEP_CORNERS := tt slow fast
LOOP_STEP_COPY := build/loop_step_decap_left_out

loop-step: layout
	rm -rf $(LOOP_STEP_COPY)
	mkdir -p $(LOOP_STEP_COPY)/build
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(LOOP_STEP_COPY)
	cp -r build/gds build/layout $(LOOP_STEP_COPY)/build/
	patch -s -d $(LOOP_STEP_COPY) -p1 < tests/faults/decap_left_out.patch
	for root in . $(LOOP_STEP_COPY); do \
	  for corner in $(LOOP_STEP_CORNERS); do \
	    ( cd $$root && $(SIGNOFF) sim $(CONFIG) loop_step --corner $$corner --out build/loop_step_$$corner \
	      > build/loop_step_$$corner.log 2>&1 ) & \
	    ( cd $$root && $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out build/loop_$$corner \
	      > build/loop_$$corner.log 2>&1 ); \
	    wait; \
	  done; \
	done
	python3 -m greyring.loopstep compare build $(LOOP_STEP_COPY)/build $(LOOP_STEP_CORNERS)

# Icarus bench and reset test of the logic around the model's ring and edge chain
.PHONY: logic
logic:
	python3 -m greyring.logic --out build/logic

# doc/datasheet.md and its plots from the last sign-off run of the main configuration (make check)
datasheet:
	python3 -m greyring.datasheet build/signoff/grey_ring

# the long tone through the model at its worst corner (fast, see doc/model.md)
model-sndr: build/logic.vvp layout
	$(SIGNOFF) sim $(CONFIG) model --corner fast --out build/model-sndr

test:
	python3 -m pytest -q tests

# The sign-off runs add to about 45,000 CPU-seconds on 2.0 GHz cores (the check of 92180d2), so the
# configurations share the eight cores with few runs waiting. The main configuration takes six runs at a
# time, the sequences two, and the ring and chain configurations start when the sequences end, where the
# main configuration's planted faults leave cores free. None is niced, because a niced configuration ran
# its long decks into their time-outs. Old status files are removed first, so that a configuration that
# never ran fails the check.
check: build/logic.vvp layout
	@start=$$(date +%s); \
	rm -f build/pytest.status build/sequences_signoff.status build/ring_signoff.status build/edge_chain_signoff.status; \
	( python3 -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	( $(SIGNOFF) run signoff/sequences.toml -j 2 > build/sequences_signoff.log 2>&1; echo $$? > build/sequences_signoff.status; \
	  ( $(SIGNOFF) run signoff/ring.toml -j 4 > build/ring_signoff.log 2>&1; echo $$? > build/ring_signoff.status ) & \
	  ( $(SIGNOFF) run signoff/edge_chain.toml -j 2 > build/edge_chain_signoff.log 2>&1; echo $$? > build/edge_chain_signoff.status ) & \
	  wait ) & \
	$(SIGNOFF) run $(CONFIG) -j 6; signoff=$$?; \
	wait; \
	echo "--- pytest"; cat build/pytest.log; tests=$$(cat build/pytest.status); \
	echo "--- signoff/sequences.toml"; cat build/sequences_signoff.log; sequences=$$(cat build/sequences_signoff.status); \
	echo "--- signoff/ring.toml"; cat build/ring_signoff.log; ring=$$(cat build/ring_signoff.status); \
	echo "--- signoff/edge_chain.toml"; cat build/edge_chain_signoff.log; chain=$$(cat build/edge_chain_signoff.status); \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "check took $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	test $$tests -eq 0 -a $$ring -eq 0 -a $$chain -eq 0 -a $$sequences -eq 0 -a $$signoff -eq 0

clean:
	rm -rf build
