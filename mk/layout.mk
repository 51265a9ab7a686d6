# Drawn cells: one Magic script a cell, run in batch in its own folder

LAYOUT_CELLS := core lo_drv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plots

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# A stale PCell .mag in the run folder would be read in place of the generated
# device, so every run starts from an empty folder.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$*.run $@
	mkdir -p build/layout/$*.run
	cd build/layout/$*.run && LAYOUT_OUT=.. $(MAGIC) ../../../$< > ../$*.log 2>&1 < /dev/null
	@grep "DRC errors" build/layout/$*.log
	@test -s $@ || { echo "no $@ written, see build/layout/$*.log"; exit 1; }

layout-plots: layout
	$(PYTHON) doc/plots.py --layout
