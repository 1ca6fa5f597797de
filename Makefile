SHELL := /bin/bash
CONFIG := signoff/rajca.toml
CORNER ?= tt
VIN ?= 0.1289
RTL := rtl/rajca_ctrl.sv rtl/rajca_ctrl_cosim.sv
COSIM := build/rtl/rajca_ctrl_cosim.so

.PHONY: all rtl convert test logic signoff crossings gate-lengths clean

all: rtl

# verilated control logic for ngspice's d_cosim; vlnggen names its library
# after a .v source only, so the .so it writes for .sv sources is renamed
rtl: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cp $(RTL) build/rtl/
	cd build/rtl && ngspice -- vlnggen rajca_ctrl_cosim.sv rajca_ctrl.sv > vlnggen.log 2>&1
	mv build/rtl/.so $@

convert: rtl
	signoff sim $(CONFIG) adc_dc --corner $(CORNER) --at vin=$(VIN)

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/logic_tb benches/logic_tb.sv rtl/rajca_ctrl.sv
	cd build/logic && vvp -n logic_tb

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

gate-lengths:
	python3 scripts/gate_lengths.py rajca
