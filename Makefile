# Build products land in build/; the analog cells are SPICE and need no build.
BUILD := build
RTL := rtl/nssar_clock_gate.sv rtl/nssar_ctrl.sv

.PHONY: all rtl test signoff converter clean

all: rtl

rtl: $(BUILD)/rtl/nssar_cosim.vvp $(BUILD)/rtl/nssar_restart.vvp

$(BUILD)/rtl/nssar_cosim.vvp: $(RTL) tb/nssar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/nssar_restart.vvp: $(RTL) tb/nssar_restart.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run signoff/adc.toml

converter: rtl
	signoff sim signoff/adc.toml converter --corner typ
	python3 benches/plot_codes.py build/signoff/adc.sim.converter/spec/converter/typ doc/converter_typ.png "Whole converter on transistors (schematic), typ, 16 valid codes"

clean:
	rm -rf $(BUILD)
