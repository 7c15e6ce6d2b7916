PDK_ROOT ?= /opt/pdk
KIT_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG    = signoff/wurren_hold.toml
PYTHON   ?= python3

.PHONY: all logic test hold signoff clean

all: hold

logic: build/logic/wh_control.spice

build/logic/cells.lib: $(KIT_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/wh_control.v: rtl/wh_control.sv scripts/synth_logic.ys build/logic/cells.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys

build/logic/wh_control.spice: build/logic/wh_control.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT_SPICE) $@

hold: logic
	signoff sim $(CONFIG) hold --corner tt --at carrier_mv=10

test: logic
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
