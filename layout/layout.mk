LAYOUT_CELLS := quad gm_ff
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-pictures layout-clean

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/sg13.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd output=$@ -r $<

# the pictures are committed beside the scripts
layout-pictures: layout
	for cell in $(LAYOUT_CELLS); do \
		KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd output=build/layout/$$cell.gds -rd png=layout/$$cell.png -r layout/$$cell.py || exit 1; \
	done

layout-clean:
	rm -rf build/layout
