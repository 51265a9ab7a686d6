# Drawn cells: one Magic script a cell, run in batch in its own folder

LAYOUT_CELLS := core lo_drv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plots pex

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) pex

# Magic gives every finger a device of its own, which more than doubles the cost of a
# whole-circuit run, so the benches simulate the extraction with its fingers merged.
pex: $(LAYOUT_CELLS:%=build/pex/%.spice)

build/pex/core.spice: build/layout/core.gds build/netlist/core.spice bunsub/fingers.py
	signoff extract -D core_pex= signoff/core.toml core
	$(PYTHON) -m bunsub.fingers build/extracted/core.spice $@

build/pex/lo_drv.spice: build/layout/lo_drv.gds build/netlist/lo_drv.spice bunsub/fingers.py
	signoff extract -D lo_drv_pex= -D core_pex= signoff/lo_drv.toml lo_drv
	$(PYTHON) -m bunsub.fingers build/extracted/lo_drv.spice $@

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
