PYTHON ?= python3
BUILD  := build

.PHONY: all rtl test logic clean typical signoff crossings

all: rtl

# RTL FOR THE WHOLE-CIRCUIT DECKS
rtl: $(BUILD)/rontemp_cal.vvp

$(BUILD)/rontemp_cal.vvp: rtl/rontemp_cal_cosim.sv rtl/rontemp_cal.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s rontemp_cal_cosim $^

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# CALIBRATION LOGIC
# Reset test and self-checking bench in Icarus, around the loop model.
logic:
	$(PYTHON) -m rontemp.logic

# WHOLE CIRCUIT AT TYPICAL
# Several hours of CPU: the whole circuit costs about 18 s a clock.
typical: rtl
	signoff sim benches/whole_circuit.toml system --corner tt --samples 0

signoff: rtl
	signoff run signoff/rontemp.toml

# SHORT BENCHES AT THE CROSSINGS
# Outside CI; doc/crossings.rst holds the figures of the last run.
crossings:
	signoff run benches/crossings.toml -j 2

clean:
	rm -rf $(BUILD)
