PYTHON ?= python3
BUILD := build
CONFIG := signoff/fraquil.toml

.PHONY: all deps logic logic-bench gmid main comparator signoff unit test clean

all: logic

# LOGIC
$(BUILD)/logic/fq_trim_sar.vvp: rtl/fq_trim_sar.sv rtl/fq_trim_sar_cosim.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s fq_trim_sar_cosim -o $@ $^

logic: $(BUILD)/logic/fq_trim_sar.vvp

# SIZING TABLES
gmid:
	$(PYTHON) benches/gmid/sweep.py --out $(BUILD)/gmid

# WHOLE CIRCUIT AT TT
main: logic
	signoff sim $(CONFIG) function --corner tt

# COMPARATOR RECORDS
comparator:
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) comparator_step --corner $$corner; \
	  signoff sim $(CONFIG) comparator_dc --corner $$corner; \
	done

# SIGN-OFF
signoff: logic
	signoff run $(CONFIG)

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit signoff
	@echo "signoff/pending, every item not yet met:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# LOGIC BENCH
$(BUILD)/logic/fq_trim_sar_tb.vvp: rtl/fq_trim_sar.sv benches/logic/fq_trim_sar_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s fq_trim_sar_tb -o $@ $^

logic-bench: $(BUILD)/logic/fq_trim_sar_tb.vvp
	vvp -n $<
