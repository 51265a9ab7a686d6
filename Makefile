# bunsub build, tests and sign-off

CELLS := lo_buf lo_drv core if_amp bias_dac duty_sensor swing_ctl
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/bunsub.spice build/netlist/bunsub_top.spice
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists rtl deps test sim check clean

all: netlists rtl layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

build/netlist/bunsub.spice: $(CELLS:%=xschem/%.sym) $(CELLS:%=xschem/%.sch)

# the top level alone: the leaves come from the cells that signoff supplies
build/netlist/bunsub_top.spice: build/netlist/bunsub.spice
	awk '/^\.subckt bunsub /{keep=1} keep{print} keep && /^\.ends/{exit}' $< > $@
	@grep -q '^\.ends' $@ || { echo "no bunsub subckt in $<"; rm -f $@; exit 1; }

rtl: build/rtl/sar_cal.vvp

build/rtl/sar_cal.vvp: rtl/sar_cal.sv | build/rtl
	iverilog -g2012 -o $@ $<

build/netlist build/rtl:
	mkdir -p $@

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: deps all
	$(PYTHON) -m pytest -q tests

sim: deps all
	signoff sim signoff/bunsub.toml conversion --corner tt

check: deps all
	signoff run signoff/core.toml
	signoff run signoff/lo_drv.toml
	signoff run signoff/bunsub.toml

clean:
	rm -rf build

# block runs, review runs and layout, one fragment each
include $(wildcard mk/*.mk)
