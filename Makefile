# legtdc: netlists, logic, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
PYTHON ?= python3

.PHONY: all netlists rtl test signoff check clean

all: netlists rtl

netlists: $(CELLS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

rtl: build/rtl/tdc_readout_cosim.vvp

build/rtl/tdc_readout_cosim.vvp: rtl/tdc_readout.sv rtl/tdc_readout_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s tdc_readout_cosim $^

test: all
	$(PYTHON) -m pytest -q legtdc/tests

signoff: all
	signoff run signoff/legtdc.toml
	@echo "pending:"; sed 's/^/  /' signoff/pending

check: test signoff

clean:
	rm -rf build
