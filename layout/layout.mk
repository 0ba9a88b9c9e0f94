# grey-ring layout: drawing, LVS and extraction of the ring and the edge-shift chain

KLAYOUT ?= klayout
LAYOUT_CELLS := ring edge_chain
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout lvs pex layout-pictures

# The schematics for LVS are the block netlists less their estimated wire loads (cwire*), which the
# extracted wiring replaces.
layout: layout/draw_core.py spice/ring.spice spice/edge_chain.spice
	mkdir -p build/gds build/layout
	$(KLAYOUT) -zz -r layout/draw_core.py
	for cell in $(LAYOUT_CELLS); do sed '/^cwire/d' spice/$$cell.spice > build/layout/$$cell.spice; done

lvs: layout
	signoff extract signoff/ring.toml ring
	signoff extract signoff/edge_chain.toml edge_chain

pex: lvs
	@for cell in $(LAYOUT_CELLS); do \
	  awk -v cell=$$cell 'tolower($$1) ~ /^c/ { n++; sum += $$4 } \
	    END { printf "build/extracted/%s.spice: %d capacitors, %.1f fF\n", cell, n, sum * 1e15 }' build/extracted/$$cell.spice; \
	done

layout-pictures: layout
	$(KLAYOUT) -zz -r layout/picture.py
