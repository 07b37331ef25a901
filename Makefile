CELLS := celxo_enable celxo_core celxo_bias celxo_squarer celxo_peak celxo_comparator
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM := $(BUILD)/cosim/celxo_ready_cosim.so
LAYOUT := $(BUILD)/layout/celxo_core.gds

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath $(BUILD)/home)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists cosim layout test check clean

all: netlists cosim

netlists: $(NETLISTS)

cosim: $(COSIM)

layout: $(LAYOUT)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# vlnggen names the library after the first .v file and builds in the working folder
$(COSIM): rtl/celxo_ready_cosim.v rtl/celxo_ready.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cp $^ $(@D)/
	cd $(@D) && ngspice vlnggen celxo_ready_cosim.v celxo_ready.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@

# magic draws the core from the kit's generators; the resistor markers are added after
$(LAYOUT): layout/celxo_core.tcl scripts/resistor_marks.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/celxo_core.tcl < /dev/null > $(@D)/celxo_core.log 2>&1 \
	  || { tail -20 $(@D)/celxo_core.log; exit 1; }
	@! grep -q '^CONFLICT' $(@D)/celxo_core.log || { grep '^CONFLICT' $(@D)/celxo_core.log; exit 1; }
	$(PYTHON_EXE) scripts/resistor_marks.py $@

test: $(COSIM)
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -o $(BUILD)/tests/celxo_ready_tb tests/rtl/celxo_ready_tb.sv rtl/celxo_ready.sv
	vvp -n $(BUILD)/tests/celxo_ready_tb | tee $(BUILD)/tests/celxo_ready_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tests/celxo_ready_tb.log

# what CI runs: the build, the project's own tests, then the whole sign-off
check: all layout test
	signoff run signoff/core.toml
	signoff run signoff/celxo.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
