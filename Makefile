PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv
VVP := build/rtl/sar_logic.vvp

.PHONY: all rtl generated converter test pytest signoff clean

all: converter

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

generated:
	$(PYTHON) cells/gen_cdac.py
	$(PYTHON) -m sarmeas.stimulus benches/stimulus

# typical-corner conversion of DC inputs and of the slow sine
converter: rtl
	$(SIGNOFF) sim signoff/sar_adc.toml converter_dc converter_sine --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: rtl pytest signoff

clean:
	rm -rf build
