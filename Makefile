PDK_ROOT ?= /opt/pdk
KIT_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG    = signoff/wurren_hold.toml
CROSSINGS = benches/crossings.toml
PYTHON   ?= python3
CORNERS   = tt ss_cold ff_hot
RECORDED  = build/recorded

.PHONY: all logic layout plots test hold hold-mismatch signoff recorded crossings sense-lag acquisition clean

all: hold

logic: build/logic/wh_control.spice

build/logic/cells.lib: $(KIT_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/wh_control.v: rtl/wh_control.sv scripts/synth_logic.ys build/logic/cells.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys

build/logic/wh_control.spice: build/logic/wh_control.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT_SPICE) $@

# LAYOUT
# Magic draws each block from the kit's device generators into build/layout.
LAYOUT_CELLS = wh_charge_pump wh_loop_filter wh_vco
MAGICRC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Layout plots for the documents, made from the built GDS.
plots: $(foreach cell,$(LAYOUT_CELLS),doc/layout_$(cell).png)

doc/layout_%.png: build/layout/%.gds scripts/plot_layout.py
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $< $@ --cell $*

hold: logic
	signoff sim $(CONFIG) hold --corner tt --at carrier_mv=10

# Every configuration in signoff/ is run, the drawn blocks' before the whole circuit's.
CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)

test: logic layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# RECORDED CASES
# Whole-circuit runs too long for CI. Each writes its figures to build/recorded, and doc/recorded.rst
# keeps them with the run that made them.
RING_500NS = $(foreach corner,$(CORNERS),$(RECORDED)/ring500_30mv_$(corner).txt $(RECORDED)/ring500_1000mv_$(corner).txt)
RISING     = $(foreach corner,$(CORNERS),$(RECORDED)/rising_10mv_$(corner).txt)
REPLY      = $(RECORDED)/reply50_10mv_tt.txt $(RECORDED)/reply50_100mv_tt.txt

recorded: $(RING_500NS) $(RISING) $(REPLY)

# A target name reads CASE_AMPLITUDEmv_CORNER. A failed run keeps its output, and make -k goes on.
amplitude = $(word 1,$(subst mv_, ,$(1)))
corner    = $(word 2,$(subst mv_, ,$(1)))
define recorded_run
	mkdir -p $(RECORDED)
	$(1) signoff sim $(CONFIG) hold --corner $(call corner,$*) --at carrier_mv=$(call amplitude,$*) \
	  --out $(basename $@) > $@.log 2>&1; status=$$?; mv $@.log $@; exit $$status
endef

$(RECORDED)/ring500_%.txt: | logic layout
	$(call recorded_run,WH_RINGING_TAU_NS=500)

$(RECORDED)/rising_%.txt: | logic layout
	$(call recorded_run,WH_PAUSE_EDGE=rising)

$(RECORDED)/reply50_%.txt: | logic layout
	$(call recorded_run,WH_REPLY_DEPTH=0.5)

# HOLD IN MISMATCH
# The whole circuit at 10 mV in five mismatch samples at tt, each from its own locked VCTRL.
hold-mismatch: $(RECORDED)/hold_mismatch_10mv_tt.txt

$(RECORDED)/hold_mismatch_10mv_tt.txt: | logic layout
	mkdir -p $(RECORDED)
	signoff sim $(CONFIG) hold --corner tt --at carrier_mv=10 --samples 5 --out $(basename $@) > $@.log 2>&1; \
	  status=$$?; mv $@.log $@; exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings of the operating ranges.
CROSSING_CORNERS = ss_hot ff_cold ff_hot_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES = limiter_hysteresis limiter_noise startup loop_filter bias_settle park pfd_reset vco_step ringing sense_startup

crossings: $(foreach corner,$(CROSSING_CORNERS),$(RECORDED)/crossings_$(corner).txt)

# Benches of benches/crossings.toml at the target's corner.
define crossings_run
	mkdir -p $(RECORDED)
	signoff sim $(CROSSINGS) $(1) --corner $* --out $(basename $@) > $@.log 2>&1; \
	  status=$$?; mv $@.log $@; exit $$status
endef

$(RECORDED)/crossings_%.txt: | logic layout
	$(call crossings_run,$(CROSSING_BENCHES))

# SENSE LAG
# The lag of SENSE's edges behind REF's at each corner, which the sampler's two streams must span.
sense-lag: $(foreach corner,$(CORNERS),$(RECORDED)/sense_lag_$(corner).txt)

$(RECORDED)/sense_lag_%.txt:
	$(call crossings_run,sense_lag)

# ACQUISITION
# The whole circuit from PD's release on a steady carrier until 8 us after LOCKD's first rise:
# LOCKD's falls after it and the worst ten-period CLKOUT error. One to three hours of one core each.
acquisition: $(foreach corner,tt ss_cold,$(RECORDED)/acquisition_$(corner).txt)

$(RECORDED)/acquisition_%.txt: | logic layout
	$(call crossings_run,acquisition)

clean:
	rm -rf build
