# pigeon-gray build and test entry points
PYTHON ?= /usr/bin/python3
CONFIG := signoff/pigeon_gray.toml
BUILD := build

PACKAGES := python3-numpy python3-scipy python3-pytest python3-matplotlib

.PHONY: all setup rtl logic converter kickback latch_offset unit test crossed frequency split clean

all: rtl

# Debian packages the measurements, tests and plots import
setup:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
		echo "installing$$(printf ' %s' $$missing) with apt-get, which needs root"; \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi

rtl: $(BUILD)/rtl/correction_cosim.vvp

$(BUILD)/rtl/correction_cosim.vvp: rtl/correction.sv rtl/correction_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_correction.vvp: rtl/correction.sv benches/logic/tb_correction.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_reset.vvp: rtl/correction.sv benches/logic/tb_reset.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# self-checking RTL bench and reset test; prints failures, codes_walked and unknown_outputs
# Each bench must exit cleanly and print its own figures, or the target fails.
LOGIC_FIGURES := tb_correction:failures tb_correction:codes_walked tb_reset:unknown_outputs

logic: $(BUILD)/rtl/tb_correction.vvp $(BUILD)/rtl/tb_reset.vvp
	@for bench in tb_correction tb_reset; do \
		vvp -n $(BUILD)/rtl/$$bench.vvp > $(BUILD)/rtl/$$bench.log 2>&1; status=$$?; \
		cat $(BUILD)/rtl/$$bench.log; \
		[ $$status -eq 0 ] || { echo "$$bench: vvp exited with $$status"; exit 1; }; \
	done
	@for pair in $(LOGIC_FIGURES); do \
		bench=$${pair%%:*}; figure=$${pair#*:}; \
		grep -Eq "^$$figure = [0-9]+$$" $(BUILD)/rtl/$$bench.log || { echo "$$bench: no $$figure printed"; exit 1; }; \
	done

# known-answer testbench of the real-number model
$(BUILD)/model/tb_converter_model.vvp: rtl/correction.sv model/converter_model.sv model/tb_converter_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

.PHONY: model
model: $(BUILD)/model/tb_converter_model.vvp
	vvp -n $< | tee $(BUILD)/model/tb_converter_model.log
	@grep -q '^model_check_failures = 0$$' $(BUILD)/model/tb_converter_model.log

# correction stage through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

# one converter transient at the typical corner
converter: rtl layout
	signoff sim $(CONFIG) converter --corner tt

# dynamic against DC thresholds of the fine comparators at tt, and the latch delay at slow_cold
# The thresholds take about half an hour, so the target is not part of test.
kickback:
	@mkdir -p $(BUILD)
	$(PYTHON) -m measure.kickback config > $(BUILD)/kickback.toml
	signoff sim $(BUILD)/kickback.toml kickback --corner tt
	signoff sim $(BUILD)/kickback.toml kickback_latch --corner slow_cold

# input offset of 32 latches on each of seeds 1 and 2 at every corner (not in CI)
# One corner a call: the deck has no AVDD, and signoff refuses a deck that ignores the
# AVDD that differs between the corners of one call.
latch_offset:
	for corner in tt slow_cold fast_hot; do \
		signoff sim benches/comparator.toml latch_offset --corner $$corner --samples 2 --out $(BUILD)/latch_offset/$$corner || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# the project's test command: measurement tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: unit rtl layout
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		log=$(BUILD)/$$(basename $$config .toml).signoff.log; \
		signoff run $$config | tee $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: verdict is neither PASS nor OPEN"; status=1; }; \
	done; exit $$status

# the drawn core from its Magic script
.PHONY: layout
layout:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/core.gds || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }

# each block's shortest bench at corners that cross process, rails, temperature and
# passives, and the converter on seeds 1 and 2 at slow_hot (its signoff sim exits non-zero
# where the tt-only power row or the SNDR row misses, so the run is judged by the figures
# that it printed); outside CI, the results are recorded in the design notes
CROSSED := slow_hot,fast_cold_low,slow_passives_fast,fast_passives_slow
crossed: layout
	signoff sim benches/crossed.toml thresholds startup headroom --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed
	-signoff sim benches/crossed.toml converter --corner slow_hot --samples 2 --out $(BUILD)/crossed_mismatch
	@test "$$(grep -c '^sndr_db = ' $(BUILD)/crossed_mismatch/spec/converter/slow_hot_sample_*/command.log | grep -c ':1$$')" = 2 || \
		{ echo "crossed: the mismatch converter runs at slow_hot did not each print one SNDR"; exit 1; }

# converter bench at tt against input frequency at 400 and 600 MS/s, into build/frequency.csv
# The six transients take about half an hour side by side, so the target is not part of test.
frequency: rtl layout
	$(PYTHON) -m measure.frequency $(BUILD)/frequency

# converter bench with AVDD at 1.89 V and DVDD at 1.14 V, on the fast_hot process at 85 C (not in CI)
# signoff sim exits non-zero because the power row, which holds at tt only, misses at fast_hot,
# so the run is judged by the figures that the bench printed.
split: rtl layout
	-signoff sim $(CONFIG) converter --corner fast_hot --at dvdd=1.14 --out $(BUILD)/split
	@test "$$(grep -h '^\.param dvdd=' $(BUILD)/split/spec/converter/*/header.spice | sort -u)" = ".param dvdd=1.14" || \
		{ echo "split: the run's header does not hold dvdd = 1.14 alone"; exit 1; }
	@grep -q '^sndr_db = ' $(BUILD)/split/spec/converter/*/command.log || \
		{ echo "split: the converter bench printed no SNDR"; exit 1; }

clean:
	rm -rf $(BUILD) spec
