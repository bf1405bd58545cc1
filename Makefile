# pigeon-gray build and test entry points
PYTHON ?= /usr/bin/python3
CONFIG := signoff/pigeon_gray.toml
BUILD := build

PACKAGES := python3-numpy python3-scipy python3-pytest python3-matplotlib

.PHONY: all setup rtl logic converter kickback unit test crossed clean

all: rtl

# Debian packages the measurements, tests and plots import
setup:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi

rtl: $(BUILD)/rtl/correction_cosim.vvp

$(BUILD)/rtl/correction_cosim.vvp: rtl/correction.sv rtl/correction_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_correction.vvp: rtl/correction.sv benches/logic/tb_correction.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# self-checking RTL bench; prints failures and codes_walked
logic: $(BUILD)/rtl/tb_correction.vvp
	vvp -n $<

# one converter transient at the typical corner
converter: rtl
	signoff sim $(CONFIG) converter --corner tt

# dynamic against DC thresholds of the fine comparators at tt, and the latch delay at slow_cold
# The thresholds take about half an hour, so the target is not part of test.
kickback:
	@mkdir -p $(BUILD)
	$(PYTHON) -m measure.kickback config > $(BUILD)/kickback.toml
	signoff sim $(BUILD)/kickback.toml kickback --corner tt
	signoff sim $(BUILD)/kickback.toml kickback_latch --corner slow_cold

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
# passives; outside CI, the results are recorded in the design notes
CROSSED := slow_hot,fast_cold_low,slow_passives_fast,fast_passives_slow
crossed: layout
	signoff sim benches/crossed.toml thresholds startup headroom --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed

clean:
	rm -rf $(BUILD) spec
