PYTHON ?= python3
comma := ,
BUILD := build
CONFIG := signoff/fraquil.toml

.PHONY: all deps logic logic-bench gmid main comparator tclk signoff unit test clean

all: logic layout

# LOGIC
$(BUILD)/logic/fq_trim_sar.vvp: rtl/fq_trim_sar.sv rtl/fq_trim_sar_cosim.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s fq_trim_sar_cosim -o $@ $^

logic: $(BUILD)/logic/fq_trim_sar.vvp

# SIZING TABLES
gmid:
	$(PYTHON) benches/gmid/sweep.py --out $(BUILD)/gmid

# WHOLE CIRCUIT AT TT
main: logic layout
	signoff sim $(CONFIG) function --corner tt

# COMPARATOR RECORDS
# One run folder a bench and corner, because each run empties its folder.
comparator: logic layout
	for corner in tt slow fast; do \
	  for bench in comparator_step comparator_dc; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out $(BUILD)/comparator/$$bench-$$corner \
	      || exit 1; \
	  done; \
	done

# The search at 27 C at each corner, with pad currents just below and above the currents
# that decide bit 5 (code 32) and bit 4 (codes 16 and 48), at tclk from 100 to 200 kHz,
# outside CI. The pad currents come from the static transfer with the rounding leg off.
# A missed row is a result here, so signoff's exit is not read, but a run that printed no
# code fails the summary.
TCLK_PERIODS := 10u,8u,6.667u,5u
TCLK_CORNERS := tt slow fast
TCLK_OUT ?= $(BUILD)/tclk

.PRECIOUS: $(TCLK_OUT)/%.log

tclk: $(TCLK_CORNERS:%=$(TCLK_OUT)/%.log)
	$(PYTHON) corners/tclk.py summary $(TCLK_CORNERS:%=$(TCLK_OUT)/%/spec/function) \
	  > $(TCLK_OUT)/summary.md
	cat $(TCLK_OUT)/summary.md

$(TCLK_OUT)/codes.log: logic layout
	mkdir -p $(TCLK_OUT)
	{ date -u; git rev-parse HEAD; git status --short; } > $(TCLK_OUT)/tree.txt
	signoff sim $(CURVES_CONFIG) codes --corner $(subst $(eval) ,$(comma),$(TCLK_CORNERS)) \
	  --at temp=27 --at round=0 -j 3 --out $(TCLK_OUT)/codes > $@ 2>&1 || { cat $@; exit 1; }

$(TCLK_OUT)/%.log: $(TCLK_OUT)/codes.log
	currents=$$($(PYTHON) corners/tclk.py points $(TCLK_OUT)/codes/spec/codes/$*_round_0.0_temp_27.0/codes.data) \
	  || exit 1; \
	signoff sim $(CONFIG) function --corner $* --at temp=27 --at ipad=$$currents \
	  --at tclk_period=$(TCLK_PERIODS) -j 3 --out $(TCLK_OUT)/$* > $@ 2>&1; \
	cat $@

# SIGN-OFF
# Every configuration runs, and the target fails if any did.
signoff: logic layout
	status=0; \
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# LAYOUT
.PHONY: layout layout-png

DRAWN := fq_array fq_dac fq_core fq_comparator

$(BUILD)/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON) -m pip install -q --disable-pip-version-check gdstk
	$(PYTHON) layout/$*.py --out $@

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

# The pictures are committed; KLayout draws them from the GDS.
layout-png: layout
	mkdir -p doc/layout
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/layout/$$cell.png \
	    || exit 1; \
	done

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib gdstk

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit signoff
	@echo "signoff/pending, every item not yet met:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# MODEL

# FLOW
# The flow's work folder is build/flow, emptied at every run.
.PHONY: flow flow-bench

flow:
	$(PYTHON) flow/flow.py --no-figures

flow-bench:
	$(PYTHON) flow/flow.py

# DATASHEET
# Curve runs and plots, outside CI. The code sweep runs at 27 C and 1.8 V at each process
# corner, as the tester trims, and the drift sweep at 1.8 V.
CURVES_CONFIG := benches/curves/curves.toml
CURVES := $(BUILD)/curves
SIGNOFF_RUNS ?= $(BUILD)/signoff
RUN_NAME ?=

.PHONY: curves datasheet-plots characteristics

curves: logic layout
	signoff sim $(CURVES_CONFIG) codes --corner tt,slow,fast --at temp=27 --at vdd=1.8 -j 2 \
	  --out $(CURVES)/codes
	signoff sim $(CURVES_CONFIG) drift --corner tt,slow,fast --at vdd=1.8 -j 2 --out $(CURVES)/drift
	signoff sim $(CURVES_CONFIG) settle --corner tt --out $(CURVES)/settle
	signoff sim $(CURVES_CONFIG) compliance --corner slow,tt -j 2 --out $(CURVES)/compliance
	signoff sim $(CONFIG) model --corner tt --out $(CURVES)/model

datasheet-plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet_plots.py --curves $(CURVES) --out doc/datasheet

# The table is made from a whole sign-off run, which RUN_NAME names as the datasheet cites it.
characteristics:
	test -n "$(RUN_NAME)" || { echo "characteristics: RUN_NAME must name the run"; exit 1; }
	$(PYTHON) doc/characteristics.py --run "$(RUN_NAME)" \
	  --values $(SIGNOFF_RUNS)/fraquil/spec/values.csv \
	  $(foreach cell,$(DRAWN),--block signoff/$(cell).toml $(SIGNOFF_RUNS)/$(cell)/spec/values.csv) \
	  --out doc/characteristics.rst

# LOGIC BENCH
$(BUILD)/logic/fq_trim_sar_tb.vvp: rtl/fq_trim_sar.sv benches/logic/fq_trim_sar_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s fq_trim_sar_tb -o $@ $^

logic-bench: $(BUILD)/logic/fq_trim_sar_tb.vvp
	vvp -n $<

# CROSSED CORNERS AND MISMATCH
# Outside CI. Each crossing gets its own run and table, because signoff drops a row's
# figures at every corner once one of its runs fails. A missed row is kept as a result,
# while a row that signoff could not measure (a crash, or no figure printed) fails the
# target. The commit and the working tree's state are written before the runs start.
CROSSED_CONFIG := corners/crossed.toml
CROSSED_BENCHES := startup loop comparator_dc compliance function noise settle crosstalk collapse
CROSSED_CORNERS := sf_1v62_cold sf_1v62_hot sf_1v98_cold sf_1v98_hot \
  fs_1v62_cold fs_1v62_hot fs_1v98_cold fs_1v98_hot ss_1v62_hot ff_1v62_cold \
  ff_rchigh_1v62 ff_rchigh_1v98 ss_rclow_1v62 ss_rclow_1v98
MISMATCH_SAMPLES := 50

.PHONY: crossed mismatch
.PRECIOUS: $(BUILD)/crossed/%.log

# Crossings are separate targets, so `make -j 4 crossed` runs four at once.
CROSSED_RUNS := $(CROSSED_CORNERS:%=$(BUILD)/crossed/%.log)

crossed: $(CROSSED_RUNS)
	unmeasured=""; \
	for corner in $(CROSSED_CORNERS); do \
	  table=$(BUILD)/crossed/$$corner/spec/table.md; \
	  if ! test -f $$table || grep -q "| not measured" $$table; then unmeasured="$$unmeasured $$corner"; fi; \
	done; \
	$(PYTHON) corners/crossed_summary.py $(BUILD)/crossed $(CROSSED_CORNERS) \
	  > $(BUILD)/crossed/summary.csv; summarised=$$?; \
	test -z "$$unmeasured" || { echo "crossed: rows not measured at$$unmeasured"; exit 1; }; \
	exit $$summarised

$(BUILD)/crossed/tree.txt: logic layout
	signoff validate $(CROSSED_CONFIG)
	mkdir -p $(BUILD)/crossed
	{ date -u; git rev-parse HEAD; git status --short; } > $@

# A missed row makes signoff exit 1 like a crash does, so the exit is not read here.
$(BUILD)/crossed/%.log: $(BUILD)/crossed/tree.txt
	-signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $* -j 2 \
	  --out $(BUILD)/crossed/$* > $@ 2>&1
	cat $@

mismatch: logic layout
	mkdir -p $(BUILD)
	{ date -u; git rev-parse HEAD; git status --short; } > $(BUILD)/mismatch.tree
	signoff sim $(CONFIG) trim --corner fast --samples $(MISMATCH_SAMPLES) -j 2 \
	  --out $(BUILD)/mismatch > $(BUILD)/mismatch.log 2>&1; \
	cat $(BUILD)/mismatch.log; \
	table=$(BUILD)/mismatch/spec/table.md; \
	if ! test -f $$table || grep -q "| not measured" $$table; then echo "mismatch: rows not measured"; exit 1; fi
	$(PYTHON) corners/mismatch_summary.py $(BUILD)/mismatch/spec/values.csv \
	  --samples $(MISMATCH_SAMPLES) > $(BUILD)/mismatch.summary
	cat $(BUILD)/mismatch.summary

# 3-SIGMA RECORDS
# The DAC's DNL and the comparator's threshold from 50 samples at each corner, drawn with a
# seed other than the one that CI's ten samples use. Outside CI.
SIGMA_SEED := 7
SIGMA_SAMPLES := 50
SIGMA := $(BUILD)/sigma

.PHONY: sigma

sigma: layout
	mkdir -p $(SIGMA)
	{ date -u; git rev-parse HEAD; git status --short; } > $(SIGMA)/tree.txt
	signoff sim signoff/fq_dac.toml dac --corner tt,slow,fast --seed $(SIGMA_SEED) \
	  --samples $(SIGMA_SAMPLES) -j 3 --out $(SIGMA)/dac > $(SIGMA)/dac.log 2>&1; \
	  cat $(SIGMA)/dac.log
	signoff sim signoff/fq_comparator.toml comparator --corner tt,slow,fast --seed $(SIGMA_SEED) \
	  --samples $(SIGMA_SAMPLES) -j 3 --out $(SIGMA)/comparator > $(SIGMA)/comparator.log 2>&1; \
	  cat $(SIGMA)/comparator.log
	$(PYTHON) corners/mismatch_summary.py $(SIGMA)/dac/spec/values.csv --row dac_dnl \
	  --samples $(SIGMA_SAMPLES) > $(SIGMA)/summary.md
	$(PYTHON) corners/mismatch_summary.py $(SIGMA)/comparator/spec/values.csv \
	  --row comparator_threshold --samples $(SIGMA_SAMPLES) | tail -n +3 >> $(SIGMA)/summary.md
	cat $(SIGMA)/summary.md

# The trim fingers' DNL and INL, on the drawn array alone, in a run of their own.
.PHONY: sigma-fingers

sigma-fingers: layout
	mkdir -p $(SIGMA)
	{ date -u; git rev-parse HEAD; git status --short; } > $(SIGMA)/fingers-tree.txt
	signoff sim signoff/fq_array.toml chtrim --corner tt,slow,fast --seed $(SIGMA_SEED) \
	  --samples $(SIGMA_SAMPLES) -j 3 --out $(SIGMA)/fingers > $(SIGMA)/fingers.log 2>&1; \
	  cat $(SIGMA)/fingers.log
	table=$(SIGMA)/fingers/spec/table.md; \
	if ! test -f $$table || grep -q "| not measured" $$table; then echo "sigma-fingers: rows not measured"; exit 1; fi
	$(PYTHON) corners/mismatch_summary.py $(SIGMA)/fingers/spec/values.csv --row chtrim_dnl \
	  --samples $(SIGMA_SAMPLES) > $(SIGMA)/fingers.md
	$(PYTHON) corners/mismatch_summary.py $(SIGMA)/fingers/spec/values.csv --row chtrim_inl \
	  --samples $(SIGMA_SAMPLES) | tail -n +3 >> $(SIGMA)/fingers.md
	cat $(SIGMA)/fingers.md
