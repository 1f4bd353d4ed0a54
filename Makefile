# Build products land in build/; the analog cells are SPICE and need no build.
BUILD := build
RTL := rtl/nssar_clock_gate.sv rtl/nssar_ctrl.sv

.PHONY: all rtl test signoff converter layout clean

all: rtl

rtl: $(BUILD)/rtl/nssar_cosim.vvp

$(BUILD)/rtl/nssar_cosim.vvp: $(RTL) tb/nssar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The script writes build/gds/ra_core.gds. It always runs, because it takes seconds.
layout:
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ra_core.py

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run signoff/adc.toml

converter: rtl
	signoff sim signoff/adc.toml converter --corner typ
	python3 benches/plot_codes.py build/signoff/adc.sim.converter/spec/converter/typ doc/converter_typ.png "Whole converter on transistors (schematic), typ, 16 valid codes"

clean:
	rm -rf $(BUILD)
