SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/drips.toml

.PHONY: all rtl generated sim test pytest logic-bench signoff pending clean

all: rtl

# LOGIC
rtl: build/rtl/drips_cal.vvp

build/rtl/drips_cal.vvp: rtl/drips_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/tb_drips_cal.vvp: tests/logic/tb_drips_cal.sv rtl/drips_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The testbench prints failures and unknown_outputs; a run that never reaches them fails.
logic-bench: build/rtl/tb_drips_cal.vvp
	@vvp -n $< | tee build/rtl/tb_drips_cal.log
	@grep -q '^unknown_outputs = ' build/rtl/tb_drips_cal.log

# GENERATED NETLISTS
generated:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_start.py
	$(PYTHON) tools/gen_clock.py

# BENCHES
sim: rtl
	signoff sim $(CONFIG) retention --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl pending
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
