CELLS := celxo_enable celxo_amplitude_hold celxo_core celxo_bias celxo_squarer celxo_peak celxo_comparator
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM := $(BUILD)/cosim/celxo_ready_cosim.so
LAYOUTS := $(BUILD)/layout/celxo_core.gds $(BUILD)/layout/celxo_bias.gds

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath $(BUILD)/home)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
PYTHON_PLOT ?= python3

.PHONY: all netlists cosim layout test check clean crossings flow rtl reset plots c0 startup noise slice

all: netlists cosim layout

netlists: $(NETLISTS)

cosim: $(COSIM)

layout: $(LAYOUTS) $(BUILD)/merged/celxo_core.spice $(BUILD)/merged/celxo_bias.spice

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
$(BUILD)/layout/celxo_core.gds: layout/celxo_core.tcl scripts/resistor_marks.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/celxo_core.tcl < /dev/null > $(@D)/celxo_core.log 2>&1 \
	  || { tail -20 $(@D)/celxo_core.log; exit 1; }
	@! grep -q '^CONFLICT' $(@D)/celxo_core.log || { grep '^CONFLICT' $(@D)/celxo_core.log; exit 1; }
	$(PYTHON_EXE) scripts/resistor_marks.py $@

# the bias is drawn in a folder of its own, because magic leaves its generated cells there
$(BUILD)/layout/celxo_bias.gds: layout/celxo_bias.tcl scripts/resistor_marks.py
	@rm -rf $(BUILD)/layout/bias && mkdir -p $(BUILD)/layout/bias
	cd $(BUILD)/layout/bias && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/celxo_bias.tcl) \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON_EXE) scripts/resistor_marks.py $(BUILD)/layout/bias/celxo_bias.gds
	cp $(BUILD)/layout/bias/celxo_bias.gds $@

# the macro's transients simulate the drawn core and bias with their fingers merged
$(BUILD)/merged/celxo_core.spice: $(BUILD)/layout/celxo_core.gds $(BUILD)/netlist/celxo_core.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/core.toml celxo_core
	python3 scripts/merge_fingers.py $(BUILD)/extracted/celxo_core.spice $@

$(BUILD)/merged/celxo_bias.spice: $(BUILD)/layout/celxo_bias.gds $(BUILD)/netlist/celxo_bias.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/bias.toml celxo_bias
	python3 scripts/merge_fingers.py $(BUILD)/extracted/celxo_bias.spice $@

# one slice of the core's mp in every netlist form against the schematic device,
# outside CI; the slice takes the core's drawing procedures
SLICE := $(BUILD)/slice
SLICE_NETS := function net(n) { if (n == "G") return "xin"; if (n ~ /^S[0-9]+$$/) return "xout"; \
  if (n == "sub") return "0"; return "vdd" }

$(SLICE)/slice_mp.gds: layout/slice_mp.tcl layout/celxo_core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice_mp.tcl < /dev/null > $(@D)/magic.log 2>&1 \
	  || { tail -20 $(@D)/magic.log; exit 1; }
	@test -s $(@D)/slice_mp_device.spice

# the device alone has its strips unjoined: odd strips are the drain (xout),
# even ones, the outer strip and the well are the source (vdd)
$(SLICE)/forms.spice: $(SLICE)/slice_mp.gds benches/slice.toml benches/slice_mp.spice scripts/merge_fingers.py
	signoff extract benches/slice.toml slice_mp
	python3 scripts/merge_fingers.py $(BUILD)/extracted/slice_mp.spice $(SLICE)/merged.spice
	{ for pre in 0 1; do \
	    sed -e "s/^\.subckt slice_mp /.subckt finger$$pre /" -e 's/untied_substrate/0/g' \
	      -e "s/pre_layout=[01]/pre_layout=$$pre/" $(BUILD)/extracted/slice_mp.spice; \
	    sed -e "s/^\.subckt slice_mp /.subckt merged$$pre /" -e 's/untied_substrate/0/g' \
	      -e "s/pre_layout=[01]/pre_layout=$$pre/" $(SLICE)/merged.spice; \
	  done; \
	  sed -e '/^X/d' -e 's/^\.subckt slice_mp /.subckt wiring /' -e 's/untied_substrate/0/g' $(BUILD)/extracted/slice_mp.spice; \
	  echo '.subckt device xin xout vdd'; \
	  awk '$(SLICE_NETS) /^C/ { print $$1, net($$2), net($$3), $$4 }' $(SLICE)/slice_mp_device.spice; \
	  echo '.ends'; } > $@
	@test $$(grep -c '^\.subckt' $@) = 6

slice: $(SLICE)/forms.spice benches/slice_mp.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SLICE)/
	cd $(SLICE) && ngspice -b $(abspath benches/slice_mp.sp) > slice.log 2>&1 || { tail -20 slice.log; exit 1; }
	@grep ' cgg_ff = ' $(SLICE)/slice.log

# ready logic through the stock OpenROAD flow, then its figures
flow:
	bash flow/celxo_ready.sh
	$(PYTHON_EXE) scripts/flow_figures.py $(BUILD)/flow

# ready logic around the model
$(BUILD)/rtl/celxo_model_tb: tests/rtl/celxo_model_tb.sv model/celxo_model.sv rtl/celxo_ready.sv benches/crystal.spice scripts/crystal.py
	@mkdir -p $(@D)
	crystal=$$(python3 scripts/crystal.py celxo_model_tb) && iverilog -g2012 $$crystal -o $@ $(filter %.sv,$^)

rtl: $(BUILD)/rtl/celxo_model_tb
	vvp -n $<

# reset test of the synthesised logic on the kit's cell models
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

$(BUILD)/reset/celxo_ready_gates.v: rtl/celxo_ready.sv tests/reset/synth.tcl
	@mkdir -p $(@D)
	NETLIST=$@ TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c tests/reset/synth.tcl

$(BUILD)/reset/sg13g2_stdcell.v: $(STDCELL_VERILOG)/sg13g2_stdcell.v scripts/cell_models.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/cell_models.py $< $@

$(BUILD)/reset/celxo_ready_reset_tb: tests/reset/celxo_ready_reset_tb.sv $(BUILD)/reset/celxo_ready_gates.v \
  $(BUILD)/reset/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -o $@ $^

# the same test on the RTL
$(BUILD)/reset/celxo_ready_reset_rtl_tb: tests/reset/celxo_ready_reset_tb.sv rtl/celxo_ready.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

reset: $(BUILD)/reset/celxo_ready_reset_tb $(BUILD)/reset/celxo_ready_reset_rtl_tb
	@echo "synthesised netlist:"
	@vvp -n $(BUILD)/reset/celxo_ready_reset_tb
	@echo "rtl:"
	@vvp -n $(BUILD)/reset/celxo_ready_reset_rtl_tb

doc/celxo_%.png: $(BUILD)/layout/celxo_%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< celxo_$* $@

test: $(COSIM) $(BUILD)/rtl/celxo_model_tb $(BUILD)/reset/celxo_ready_reset_tb $(BUILD)/reset/celxo_ready_reset_rtl_tb
	@mkdir -p $(BUILD)/tests
	python3 tests/test_merge_fingers.py
	python3 tests/test_flow_figures.py
	python3 tests/test_model_fit.py
	python3 tests/test_cell_models.py
	vvp -n $(BUILD)/rtl/celxo_model_tb | tee $(BUILD)/tests/celxo_model_tb.log
	@grep -q '^failures = 0$$' $(BUILD)/tests/celxo_model_tb.log
	vvp -n $(BUILD)/reset/celxo_ready_reset_tb | tee $(BUILD)/tests/celxo_ready_reset_tb.log
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/tests/celxo_ready_reset_tb.log
	vvp -n $(BUILD)/reset/celxo_ready_reset_rtl_tb | tee $(BUILD)/tests/celxo_ready_reset_rtl_tb.log
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/tests/celxo_ready_reset_rtl_tb.log
	python3 tests/test_re_z_curves.py
	python3 tests/test_envelope.py
	python3 tests/test_phase_noise.py
	python3 tests/test_startup_model.py
	python3 tests/test_crystal.py
	iverilog -g2012 -o $(BUILD)/tests/celxo_ready_tb tests/rtl/celxo_ready_tb.sv rtl/celxo_ready.sv
	vvp -n $(BUILD)/tests/celxo_ready_tb | tee $(BUILD)/tests/celxo_ready_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tests/celxo_ready_tb.log

# what CI runs: the build, the project's own tests, then the whole sign-off
check: all test
	signoff run signoff/core.toml
	signoff run signoff/bias.toml
	signoff run signoff/celxo.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# crossings of the ranges and the re-enable into a ringing crystal, outside CI;
# runs of one bench share a folder, so each bench runs its corners in turn
CROSSINGS := sf_cold_low sf_hot_low sf_cold_high sf_hot_high fs_cold_low fs_hot_low fs_cold_high fs_hot_high \
  ff_cold_low ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ss_cold_high ss_hot_high

CROSSING_RUNS := $(CROSSINGS:%=ac.%) $(CROSSINGS:%=loop.%) \
  $(addprefix wakeup.,sf_cold_low sf_hot_low fs_cold_low fs_hot_low ss_bcs_cold ff_hot_low) \
  $(addprefix amp.,sf_cold_low sf_hot_high fs_cold_low fs_hot_high) \
  $(addprefix reenable.,tt ss_cold ff_hot)

# a missed row or a failed run is listed and the run goes on, so every crossing is recorded
# signoff sim also runs the ac bench's ten mismatch samples at each crossing: -j 1 runs them in turn
crossings: all
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@for run in $(CROSSING_RUNS); do \
	  bench=$${run%%.*}; corner=$${run#*.}; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 > $(BUILD)/crossings/$$run.log 2>&1 \
	    || echo $$run >> $(BUILD)/crossings/failed; \
	done
	@grep -h '^[a-z]* [a-z_]*: \|^row .*missed' $(BUILD)/crossings/*.log || true
	@! test -s $(BUILD)/crossings/failed || { echo "failed runs:"; cat $(BUILD)/crossings/failed; exit 1; }

# datasheet curves from benches/curves.toml, outside CI; the plots need matplotlib
CURVE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CURVE_RUNS := $(BUILD)/signoff/curves.sim

plots: all
	@rm -rf $(BUILD)/curves/sweep && mkdir -p $(BUILD)/curves/sweep/extracted $(BUILD)/curves/sweep/schematic
	@for netlist in extracted schematic; do \
	  flag=; [ $$netlist = schematic ] && flag=--schematic; \
	  for corner in $(CURVE_CORNERS); do \
	    signoff sim benches/curves.toml re_z_sweep --corner $$corner --samples 0 -j 1 $$flag \
	      > $(BUILD)/curves/sweep/$$netlist/$$corner.log 2>&1 || { tail -5 $(BUILD)/curves/sweep/$$netlist/$$corner.log; exit 1; }; \
	    cp $(CURVE_RUNS).re_z_sweep/spec/re_z_sweep/$$corner/re_z_sweep.dat $(BUILD)/curves/sweep/$$netlist/$$corner.dat || exit 1; \
	  done; \
	done
	python3 scripts/re_z_curves.py sweep benches/crystal.spice $(BUILD)/curves/sweep > $(BUILD)/curves/sweep/summary.txt
	cat $(BUILD)/curves/sweep/summary.txt
	python3 scripts/plot_re_z.py frequency benches/crystal.spice $(BUILD)/curves/sweep doc/re_z_frequency.png

c0: all
	@rm -rf $(BUILD)/curves/c0 && mkdir -p $(BUILD)/curves/c0
	@for corner in $(CURVE_CORNERS); do \
	  signoff sim benches/curves.toml re_z_c0 --corner $$corner --samples 0 -j 1 \
	    > $(BUILD)/curves/c0/$$corner.log 2>&1 || { tail -5 $(BUILD)/curves/c0/$$corner.log; exit 1; }; \
	  cp $(CURVE_RUNS).re_z_c0/spec/re_z_c0/$$corner/re_z_c0.dat $(BUILD)/curves/c0/$$corner.dat || exit 1; \
	done
	python3 scripts/re_z_curves.py c0 $(BUILD)/curves/c0 > $(BUILD)/curves/c0/summary.txt
	cat $(BUILD)/curves/c0/summary.txt
	python3 scripts/plot_re_z.py c0 $(BUILD)/curves/c0 doc/re_z_c0.png

# long records outside CI (benches/records.toml); every corner runs in a folder of
# its own, so make -j2 runs two corners at once
RECORDS := $(BUILD)/records
STARTUP_CORNERS := tt ss_hot
NOISE_CORNERS := tt ss_hot
STARTUP_RUN = $(RECORDS)/startup.$(1)/spec/startup/$(1)

.PHONY: $(STARTUP_CORNERS:%=startup.%) $(STARTUP_CORNERS:%=startup_model.%) $(NOISE_CORNERS:%=noise.%)

startup: $(STARTUP_CORNERS:%=startup.%)
	$(MAKE) --no-print-directory $(STARTUP_CORNERS:%=startup_model.%)
	$(PYTHON_PLOT) scripts/startup_plot.py doc/startup.png \
	  "make startup, S = $$(sed -n 's/^scale = //p' $(call STARTUP_RUN,$(firstword $(STARTUP_CORNERS)))/run.log): extracted core and bias (transistors) against the model" \
	  $(foreach corner,$(STARTUP_CORNERS),$(corner):$(call STARTUP_RUN,$(corner))/envelope.csv:$(RECORDS)/model.$(corner)/startup/model_envelope.csv)
	@grep -H ' = ' $(foreach corner,$(STARTUP_CORNERS),$(call STARTUP_RUN,$(corner))/post.log $(RECORDS)/model.$(corner).startup.log)

# signoff sim empties its --out folder, so every run has a folder of its own
$(STARTUP_CORNERS:%=startup.%): startup.%: all
	@mkdir -p $(RECORDS)
	signoff sim benches/records.toml startup --corner $* --samples 0 --out $(RECORDS)/startup.$* \
	  > $(RECORDS)/startup.$*.log 2>&1 || { tail -20 $(RECORDS)/startup.$*.log; exit 1; }

# the model at the same corner and scale as the transistor record, with the
# model bench's fit for the corner
$(STARTUP_CORNERS:%=startup_model.%): startup_model.%: all
	signoff sim benches/records.toml model --corner $* --samples 0 --out $(RECORDS)/model.$* \
	  > $(RECORDS)/model.$*.log 2>&1 || { tail -20 $(RECORDS)/model.$*.log; exit 1; }
	python3 scripts/startup_model.py $(RECORDS)/model.$*/spec/model/$*/model_parameters.txt \
	  $$(sed -n 's/^scale = //p' $(call STARTUP_RUN,$*)/run.log) $(RECORDS)/model.$*/startup \
	  > $(RECORDS)/model.$*.startup.log

noise: $(NOISE_CORNERS:%=noise.%)
	@grep -H ' = ' $(foreach corner,$(NOISE_CORNERS),$(RECORDS)/noise.$(corner)/spec/noise/$(corner)/post.log)

$(NOISE_CORNERS:%=noise.%): noise.%: all
	@mkdir -p $(RECORDS)
	signoff sim benches/records.toml noise --corner $* --samples 0 --out $(RECORDS)/noise.$* \
	  > $(RECORDS)/noise.$*.log 2>&1 || { tail -20 $(RECORDS)/noise.$*.log; exit 1; }

# power-up records outside CI (benches/powerup.toml): the powerup bench on a
# 10 us ramp at its two corners, and the whole circuit from a 1 us ramp at tt.
# A missed row is printed and the record goes on; a failed run stops it.
POWERUP_CORNERS := ss_cold ff_hot
POWERUP_FIGURES := '^(release_v|final_error_pct|settle_ns|release_us|run_before_max|run_falls|imot_release_ma|amp_after_release_ns|ready_after_release_us|ready_falls|ready_before_max|clk_before_max|first_after_ready_ns|clk_rises_before_ready|clk_high_min_ns|clk_low_min_ns) = '

.PHONY: powerup_records powerup_clock $(POWERUP_CORNERS:%=powerup_slow.%)

powerup_records: $(POWERUP_CORNERS:%=powerup_slow.%) powerup_clock

$(POWERUP_CORNERS:%=powerup_slow.%): powerup_slow.%: all
	@mkdir -p $(RECORDS)
	signoff sim benches/powerup.toml powerup --corner $* --at tramp=10u --out $(RECORDS)/powerup_slow.$* \
	  > $(RECORDS)/powerup_slow.$*.log 2>&1 || grep -q '^row .*missed' $(RECORDS)/powerup_slow.$*.log \
	  || { tail -20 $(RECORDS)/powerup_slow.$*.log; exit 1; }
	@grep -hE $(POWERUP_FIGURES) $(RECORDS)/powerup_slow.$*/spec/powerup/*/run.log

powerup_clock: all
	@mkdir -p $(RECORDS)
	signoff sim benches/powerup.toml powerup_clock --corner tt --out $(RECORDS)/powerup_clock \
	  > $(RECORDS)/powerup_clock.log 2>&1 || { tail -20 $(RECORDS)/powerup_clock.log; exit 1; }
	@grep -hE $(POWERUP_FIGURES) $(RECORDS)/powerup_clock/spec/powerup_clock/tt/run.log
