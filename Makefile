# pigeon-gray build and test entry points
PYTHON ?= /usr/bin/python3
CONFIG := signoff/pigeon_gray.toml
BUILD := build

.PHONY: all rtl logic converter kickback unit test clean

all: rtl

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

# the project's test command: measurement tests, then the whole sign-off
test: unit rtl
	@cat signoff/pending
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off verdict is neither PASS nor OPEN"; exit 1; }

clean:
	rm -rf $(BUILD) spec
