# Tiara-bias build

IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SHELL := /bin/bash
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all rtl logic flow test schedule signoff check calibration crossings mismatch model-records \
	gain-1ps-check datasheet-plots layout layout-pictures ground-margin load-mismatch clean

all: rtl

# Compile the calibration logic for d_cosim
rtl: $(BUILD)/cal_sar.vvp

# Keep cal_sar as the only root, because the d_cosim shim takes the first top-level module
$(BUILD)/cal_sar.vvp: rtl/cal_sar.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_sar -o $@ $<

$(BUILD):
	mkdir -p $@

# Run the logic testbench and the reset test in Icarus; each case's log stays in the run folder
logic:
	signoff sim signoff/tiara.toml logic_bench logic_reset --corner tt --out $(BUILD)/logic

# Take cal_sar through the stock OpenROAD flow and print its slack and routing violations
FLOW_CORES ?= 2

flow:
	NUM_CORES=$(FLOW_CORES) flow/run.sh

# Write the compression drive and its step table
schedule:
	$(PYTHON) tools/schedule.py --f0 2.4e9 --first-dbm=-26 --last-dbm=-4 --step-db 1 --periods 20 \
		--hold-dbm=-16,-15,-14,-13,-12,-11,-10,-9,-8,-7,-6,-5 --hold-periods 60 --out bench/compression

# Draw the RF cores
LAYOUTS := $(BUILD)/gds/pa_output.gds $(BUILD)/gds/pa_driver.gds

layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.py layout/drawing.py | $(BUILD)/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) $< $@

$(BUILD)/gds:
	mkdir -p $@

# Render the core pictures for the documents
layout-pictures: doc/pa_output.png doc/pa_driver.png

doc/%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration side by side; OPEN passes only while each miss is on signoff/pending
# The whole-circuit configuration takes every core, because the drawn-core configurations (one job each) end
# within about a minute of a run that takes over twenty.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@main=$$(nproc); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); jobs=1; [ $$name = tiara ] && jobs=$$main; \
		echo "signoff run -j $$jobs $$config"; \
		signoff run -j $$jobs $$config > $(BUILD)/signoff-$$name.log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "=== $$config"; cat $(BUILD)/signoff-$$name.log; \
		verdict=$$(tail -n 1 $(BUILD)/signoff-$$name.log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1 ;; esac; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$$/d'; \
	exit $$status

# Build, test and sign off, as CI does
check: rtl layout test signoff

# Calibrate the whole circuit at the typical corner and print its figures
calibration: rtl layout
	signoff sim signoff/tiara.toml calibration --corner tt --samples 0 -j $(JOBS)

# Crossings of process, supply and temperature, with start-up and drift at tt
CROSSINGS ?= ss_cold_hv,ff_hot_lv,ff_cold_hv,ss_hot_lv,ss_fastrc_cold_lv,ff_slowrc_cold_hv,ff_slowrc_hot_hv
CROSSING_BENCHES ?= compression calibration comparator_offset comparator_hold settling startup sparam groundloop kick
STARTUP_BENCHES ?= calibration_ramp_fast calibration_ibias_low calibration_ibias_high calibration_iref_low \
	calibration_iref_high startup drift

# Run both sets, then summarise, and fail if any run failed
crossings: rtl layout
	@mkdir -p $(BUILD)/crossings
	@status=0; logs=""; \
	rm -f $(BUILD)/crossings/corners.log $(BUILD)/crossings/startup.log; \
	if [ -n "$(strip $(CROSSING_BENCHES))" ]; then \
		signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
			--out $(BUILD)/crossings/corners | tee $(BUILD)/crossings/corners.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; logs="$$logs $(BUILD)/crossings/corners.log"; \
	fi; \
	if [ -n "$(strip $(STARTUP_BENCHES))" ]; then \
		signoff sim bench/crossings.toml $(STARTUP_BENCHES) --corner tt -j $(JOBS) \
			--out $(BUILD)/crossings/startup | tee $(BUILD)/crossings/startup.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; logs="$$logs $(BUILD)/crossings/startup.log"; \
	fi; \
	$(PYTHON) tools/crossings.py $$logs --out $(BUILD)/crossings/summary.md || status=1; \
	exit $$status

# Calibration over mismatch samples at tt, and the comparator offset at the three corners
MISMATCH_SAMPLES ?= 200
OFFSET_SAMPLES ?= 20

mismatch: rtl layout
	@mkdir -p $(BUILD)/mismatch
	@status=0; commit=$$(git describe --always --dirty); \
	signoff sim signoff/tiara.toml calibration --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
		--out $(BUILD)/mismatch/calibration | tee $(BUILD)/mismatch/calibration.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim signoff/tiara.toml comparator_offset --corner tt,ss_cold,ff_hot --samples $(OFFSET_SAMPLES) -j $(JOBS) \
		--out $(BUILD)/mismatch/offset | tee $(BUILD)/mismatch/offset.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	$(PYTHON) tools/mismatch.py --calibration $(BUILD)/mismatch/calibration/spec/values.csv \
		--offset $(BUILD)/mismatch/offset/spec/values.csv --samples $(MISMATCH_SAMPLES) \
		--offset-samples $(OFFSET_SAMPLES) --commit $$commit --extracted "$(notdir $(basename $(LAYOUTS)))" \
		--out doc/mismatch.md || status=1; \
	exit $$status

# Calibration tone gain against a 1 ps run at tt, recorded in doc/gain_1ps_check.md
gain-1ps-check: rtl layout
	@mkdir -p $(BUILD)/gain_check
	@status=0; commit=$$(git describe --always --dirty); \
	signoff sim signoff/tiara.toml calibration --corner tt --samples 0 --out $(BUILD)/gain_check/calibration \
		| tee $(BUILD)/gain_check/calibration.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim bench/crossings.toml tone_1ps --corner tt --out $(BUILD)/gain_check/tone | tee $(BUILD)/gain_check/tone.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	$(PYTHON) tools/gain_check.py --calibration $(BUILD)/gain_check/calibration/spec/calibration/tt \
		--tone $(BUILD)/gain_check/tone/spec/tone_1ps/tt --commit $$commit \
		--extracted "$(notdir $(basename $(LAYOUTS)))" --out doc/gain_1ps_check.md || status=1; \
	exit $$status

# Datasheet plots from the last whole signoff run (RUN names it in each footer)
RUN ?= the signoff run in $(BUILD)/signoff/tiara

datasheet-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/datasheet_plots.py --run $(BUILD)/signoff/tiara/spec --label "$(RUN)" --out doc

# Model records: the AM-AM curve, and the calibration over IBIAS and temperature with each temperature's block runs
MODEL_TEMPS ?= -40,27,105

model-records: layout
	@mkdir -p $(BUILD)/model
	@status=0; commit=$$(git describe --always --dirty); \
	command="signoff sim signoff/tiara.toml model --corner tt --at temp=$(MODEL_TEMPS)"; \
	$$command -j $(JOBS) --out $(BUILD)/model/runs | tee $(BUILD)/model/runs.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	$(PYTHON) tools/model_records.py --runs $(BUILD)/model/runs/spec/model --build $(BUILD)/model \
		--commit $$commit --command "$$command" --out doc/model.md || status=1; \
	exit $$status

# Ground-return tolerance: the stability benches at the three corners and temperatures over a swept ground return
# The sweep runs past the tolerated ground return, so missed rows are expected; the record fails on a run that failed.
MARGIN_LGND ?= 0.3n,0.35n,0.4n,0.45n,0.5n,0.55n,0.6n

ground-margin: rtl layout
	@mkdir -p $(BUILD)/ground_margin
	@status=0; commit=$$(git describe --always --dirty); \
	command="signoff sim signoff/tiara.toml sparam groundloop kick --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at lgnd=$(MARGIN_LGND)"; \
	$$command -j $(JOBS) --out $(BUILD)/ground_margin/runs | tee $(BUILD)/ground_margin/runs.log; \
	$(PYTHON) tools/ground_margin.py --values $(BUILD)/ground_margin/runs/spec/values.csv --lgnd $(MARGIN_LGND) \
		--commit $$commit --command "$$command" --out doc/ground_margin.md || status=1; \
	exit $$status

# Load mismatch: the stepped drive into 50 ohm, a 3:1 load at four phases and the inductive phase at 1.5:1, 2:1 and 2.5:1,
# at 3.6 V and the three corners
LOAD_CORNERS ?= tt,ss_cold,ff_hot

load-mismatch: rtl layout
	@mkdir -p $(BUILD)/load_mismatch
	@status=0; commit=$$(git describe --always --dirty); \
	command="signoff sim bench/margins.toml compression_load --corner $(LOAD_CORNERS) --at vdd=3.6 --at load=0,1,2,3,4,5,6,7"; \
	$$command -j $(JOBS) --out $(BUILD)/load_mismatch/runs | tee $(BUILD)/load_mismatch/runs.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	$(PYTHON) tools/load_mismatch.py --runs $(BUILD)/load_mismatch/runs/spec/compression_load --corners $(LOAD_CORNERS) --loads 1,2,3,4,5,6,7 \
		--commit $$commit --command "$$command" --out doc/load_mismatch.md || status=1; \
	exit $$status

clean:
	rm -f $(BUILD)/cal_sar.vvp $(LAYOUTS)
