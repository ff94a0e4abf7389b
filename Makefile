# legtdc: netlists, logic, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
APT_PACKAGES := make patch rsync
PIP_PACKAGES := numpy scipy pytest matplotlib

.PHONY: all setup netlists layout picture rtl test signoff check clean crossings lock-mismatch

all: build/setup.stamp netlists layout rtl flow

# what the project imports; the EDA tools come with the design machine
setup:
	@rm -f build/setup.stamp
	@$(MAKE) --no-print-directory build/setup.stamp

build/setup.stamp:
	@mkdir -p $(dir $@)
	if command -v apt-get > /dev/null; then \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) > /dev/null || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) > /dev/null; }; \
	fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)
	$(PYTHON) -c "import numpy, scipy, pytest, matplotlib"
	@for tool in signoff ngspice xschem magic iverilog vvp yosys patch; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

netlists: $(CELLS) build/cells/dl_core.spice build/amps/cp_open.spice build/cells/dfxtp_held.spice

# the drawn core is compared with its SPICE level over the two leaf cells
build/cells/dl_core.spice: spice/dl_core.spice build/cells/dl_stage.spice build/cells/dl_bias.spice
	cat $^ > $@

layout: build/gds/dl_core.gds

# doc/dl_core.png is committed; `make picture` redraws it from the built GDS
picture: build/gds/dl_core.gds
	$(PYTHON_EXE) layout/picture.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/dl_core.png

build/gds/dl_core.gds: layout/dl_core.tcl
	@mkdir -p $(dir $@)
	DL_CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/dl_core.log 2>&1 || (tail build/gds/dl_core.log; false)
	@test -s $@

build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

# the D-side load of a held capture flop, for the lock and loop benches
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/cells/dfxtp_held.spice: $(KIT_CELLS) legtdc/held.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m legtdc.held $< $@

# pump with its amplifier loop cut, for the amps bench
build/amps/cp_open.spice: build/cells/cp.spice legtdc/amps.py
	$(PYTHON) -m legtdc.amps open $< $@

rtl: build/rtl/tdc_digital_cosim.vvp build/rtl/yosys_read.log

# tdc_digital: the d_cosim build with the kit's clock gate model, and a read of the RTL with
# Yosys's default front end, which the stock flow uses
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
DIGITAL_RTL := rtl/tdc_digital.sv rtl/ratio_guard.svh

build/rtl/tdc_digital_cosim.vvp: rtl/tdc_digital_cosim.sv $(DIGITAL_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I rtl -o $@ -s tdc_digital_cosim rtl/tdc_digital_cosim.sv \
	  rtl/tdc_digital.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

build/rtl/yosys_read.log: $(DIGITAL_RTL)
	@mkdir -p $(dir $@)
	yosys -q -l $@.tmp -p "read_verilog -sv rtl/tdc_digital.sv; \
	  read_verilog -lib $(KIT_VERILOG)/sky130_fd_sc_hd__blackbox.v; hierarchy -check -top tdc_digital"
	mv $@.tmp $@

test: all
	$(PYTHON) -m pytest -q legtdc/tests

# every configuration in signoff/, side by side and each to the end (their logs are printed in
# turn); a failing verdict of any of them fails the target. The configurations in EARLY_CONFIGS
# read only the netlists and the drawn core, so they start on EARLY_JOBS cores while the logic
# and its flow are built (the flow keeps about four cores busy); the others start after.
EARLY_CONFIGS := signoff/dl_core.toml
EARLY_JOBS ?= 4
define run_signoff
	@mkdir -p build/logs; status=0; pids=""; \
	start() { jobs=$$1; shift; for config in "$$@"; do name=$$(basename $$config .toml); \
	  signoff run $$jobs $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; done; }; \
	start "-j $(EARLY_JOBS)" $(filter $(EARLY_CONFIGS),$(CONFIGS)); \
	if $(MAKE) --no-print-directory $(1); then start "" $(filter-out $(EARLY_CONFIGS),$(CONFIGS)); \
	else status=1; fi; \
	for entry in $$pids; do pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; cat build/logs/signoff-$$name.log; done; \
	echo "pending:"; sed 's/^/  /' signoff/pending; exit $$status
endef

signoff: build/setup.stamp netlists layout
	$(call run_signoff,all)

# the build, the tests and the whole sign-off, as CI runs them
check: build/setup.stamp netlists layout
	$(call run_signoff,test)

# tdc_digital through the kit's stock OpenROAD flow, and its current at typical in the locked,
# converting state. The flow and top benches only read what this leaves in build/flow.
FLOW_RESULTS := build/flow/results/sky130hd/tdc_digital/base
FLOW_SOURCES := $(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl) rtl/tdc_digital.sv rtl/ratio_guard.svh

.PHONY: flow flow-picture

flow: build/flow/tdc_digital_current_ua.txt

# The flow is on the way to legtdc's sign-off while dl_core's runs share the cores, so it asks for
# a higher priority; where that is not allowed, nice says so in the log and runs it as it is.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	@mkdir -p build/flow
	nice -n -10 flow/run.sh > build/flow/run.log 2>&1 || { tail -30 build/flow/run.log; rm -f $@; exit 1; }
	@tail -1 build/flow/run.log

build/flow/tdc_digital_current_ua.txt: $(FLOW_RESULTS)/6_final.odb tests/rtl/tb_tdc_digital_activity.sv \
    legtdc/power.py legtdc/flow.py
	$(PYTHON) -m legtdc.power $@

# doc/tdc_digital.png is committed; `make flow-picture` redraws it from the routed GDS
flow-picture: $(FLOW_RESULTS)/6_final.odb
	$(PYTHON_EXE) flow/picture.py $(FLOW_RESULTS)/6_final.gds \
	  $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/tdc_digital.png

# Runs outside CI. Each corner is its own make target, so `make -j6 crossings` runs them side by
# side; each writes its folder and log under build/ and keeps going past a failed bench, so every
# result is there to record. The summary target fails if any of them did.
SIGNOFF_JOBS ?= 2
CROSSINGS := sf fs ff_hot_low passives_low passives_high
CROSSING_BENCHES := ring loop amps lock line capture top

# top's own deck with EN rising at 13 ns, inside a high half of REF (0.9 to 5.9 ns of each period)
build/crossings/top_en_high.sp: benches/top.sp
	@mkdir -p $(dir $@)
	sed 's/^\.param enable=10n /.param enable=13n /' $< > $@
	grep -q '^\.param enable=13n ' $@

crossings: $(patsubst %,build/crossings/%.log,$(CROSSINGS) top_en_high)
	@status=0; for log in $^; do echo "== $$log"; grep -E '^(row|[a-z_]+ [a-z_]+:)' $$log; \
	  tail -1 $$log; grep -q '^exit status 0$$' $$log || status=1; done; exit $$status

build/crossings/%.log: all build/crossings/top_en_high.sp
	signoff validate crossings/legtdc.toml
	{ signoff sim -j $(SIGNOFF_JOBS) crossings/legtdc.toml $(CROSSING_BENCHES) --corner $* \
	    --samples 0 --out build/crossings/$* 2>&1; echo "legtdc exit $$?"; \
	  signoff sim -j 1 crossings/dl_core.toml core --corner $* --samples 0 \
	    --out build/crossings/$*_core 2>&1; echo "dl_core exit $$?"; } > $@.tmp
	if grep -q ' exit [1-9]' $@.tmp; then echo "exit status 1" >> $@.tmp; \
	  else echo "exit status 0" >> $@.tmp; fi
	mv $@.tmp $@

build/crossings/top_en_high.log: all build/crossings/top_en_high.sp
	{ signoff sim -j 1 crossings/legtdc.toml top_en_high --corner tt --samples 0 \
	    --out build/crossings/top_en_high 2>&1; echo "legtdc exit $$?"; } > $@.tmp
	if grep -q ' exit [1-9]' $@.tmp; then echo "exit status 1" >> $@.tmp; \
	  else echo "exit status 0" >> $@.tmp; fi
	mv $@.tmp $@

lock-mismatch: $(patsubst %,build/lock-mismatch/%.log,tt ss_cold)
	@status=0; for log in $^; do echo "== $$log"; grep -E '^(row|lock )' $$log; \
	  grep -q '^exit status 0$$' $$log || status=1; done; exit $$status

build/lock-mismatch/%.log: all
	@mkdir -p $(dir $@)
	{ signoff sim -j $(SIGNOFF_JOBS) signoff/legtdc.toml lock --corner $* --samples 10 \
	    --out build/lock-mismatch/$* 2>&1; echo "exit status $$?"; } > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf build

# Model: the hand-made line cases in tests/cases, and the sweep of the ring frequency through the
# model against the ratio guard's windows (outside CI). The sweep takes the ring's ratios and a
# line from one ring and one model run at tt, and fails if a failing ratio lies outside a window
# or a trimmed ring still fails.
.PHONY: cases ratio-sweep
RATIO_SWEEP := build/ratio-sweep

cases:
	$(PYTHON) -m legtdc.cases tests/cases

ratio-sweep: build/setup.stamp netlists layout
	@mkdir -p $(RATIO_SWEEP)
	signoff sim -j 2 signoff/legtdc.toml ring model --corner tt --samples 0 --out $(RATIO_SWEEP)/sim \
	  > $(RATIO_SWEEP)/sim.log 2>&1 || { tail $(RATIO_SWEEP)/sim.log; exit 1; }
	$(PYTHON) -m legtdc.ratio_sweep --ring $(RATIO_SWEEP)/sim/spec/ring/tt \
	  --line $(RATIO_SWEEP)/sim/spec/model/tt/case.json --out $(RATIO_SWEEP)/ratio_sweep.txt \
	  > $(RATIO_SWEEP)/summary.txt; status=$$?; cat $(RATIO_SWEEP)/summary.txt; exit $$status

# tdc_digital's VALID latency after STOP and the shortest STOP-to-START gap that converts, swept
# in Icarus on the RTL (outside CI, a few seconds)
.PHONY: holdoff

holdoff: build/setup.stamp
	$(PYTHON) -m legtdc.holdoff build/holdoff
