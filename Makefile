# Tiara-bias build

IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BUILD := build

.PHONY: all rtl test schedule signoff check calibration layout layout-pictures clean

all: rtl

# Compile the calibration logic for d_cosim
rtl: $(BUILD)/cal_sar.vvp

# Keep cal_sar as the only root, because the d_cosim shim takes the first top-level module
$(BUILD)/cal_sar.vvp: rtl/cal_sar.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_sar -o $@ $<

$(BUILD):
	mkdir -p $@

# Write the compression drive and its step table
schedule:
	$(PYTHON) tools/schedule.py --f0 2.4e9 --first-dbm=-30 --last-dbm=-4 --step-db 1 --periods 20 \
		--hold-dbm=-14,-13,-12,-11,-10,-9,-8,-7,-6,-5 --hold-periods 120 --out bench/compression

# Draw the RF cores
LAYOUTS := $(BUILD)/gds/pa_output.gds

layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.py | $(BUILD)/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) $< $@

$(BUILD)/gds:
	mkdir -p $@

# Render the core pictures for the documents
layout-pictures: doc/pa_output.png

doc/pa_output.png: $(BUILD)/gds/pa_output.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration side by side; OPEN passes only while each miss is on signoff/pending
# The whole-circuit configuration takes all but one core per drawn-core configuration.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@cores=$$(nproc); others=$$(( $(words $(CONFIGS)) - 1 )); main=$$(( cores - others )); \
	[ $$main -ge 1 ] || main=1; \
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
calibration: rtl
	signoff sim signoff/tiara.toml calibration --corner tt --samples 0

clean:
	rm -f $(BUILD)/cal_sar.vvp $(LAYOUTS)
