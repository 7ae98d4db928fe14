PYTHON ?= python3
BUILD  := build

.PHONY: all rtl test logic clean typical signoff crossings flow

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
# About 30 minutes of CPU: the whole circuit costs about 3.2 s a clock at tt.
typical: rtl
	signoff sim benches/whole_circuit.toml system --corner tt --samples 0

signoff: rtl
	signoff run signoff/rontemp.toml

# SHORT BENCHES AT THE CROSSINGS
# Outside CI; doc/crossings.rst holds the figures of the last run.
crossings:
	signoff run benches/crossings.toml -j 2

# CALIBRATION LOGIC THROUGH THE STOCK OPENROAD FLOW
# The flow stops at finish. Its own `make lvs` fails as installed, so no LVS is run.
# The flow runs from its work folder because extraction writes a scratch file into the
# current directory, which would otherwise be $(FLOW_HOME).
FLOW_WORK   := $(CURDIR)/$(BUILD)/flow
FLOW_RESULT := $(FLOW_WORK)/results/ihp-sg13g2/rontemp_cal/base
FLOW_LIBS   := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
RCX_RULES   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx
CLOCKED     := /usr/bin/time -a -o $(FLOW_WORK)/time.txt -f '%e %U %S'

# slow at the maximum RC rules, fast at the minimum ones
define flow_timing
	cd $(FLOW_WORK)/timing && TIMING_CORNER=$(1) TIMING_LIB=$(FLOW_LIBS)/$(2).lib \
	  TIMING_RULES=$(RCX_RULES)/ihp-sg13g2.$(3).magic.rules TIMING_ODB=$(FLOW_RESULT)/6_final.odb \
	  TIMING_SDC=$(CURDIR)/flow/constraint.sdc TIMING_REPORT=$(FLOW_WORK)/timing/$(1).txt \
	  $(CLOCKED) openroad -no_init -threads 1 -exit $(CURDIR)/flow/timing.tcl > $(1).log 2>&1
endef

flow:
	@test -n "$(FLOW_HOME)" -a -n "$(PDK_ROOT)" || { echo "FLOW_HOME and PDK_ROOT must be set" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)/timing
	cd $(FLOW_WORK) && $(CLOCKED) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) finish > flow.log 2>&1 \
	  || { tail -n 20 flow.log >&2; exit 1; }
	$(call flow_timing,slow,sg13g2_stdcell_slow_1p08V_125C,max)
	$(call flow_timing,fast,sg13g2_stdcell_fast_1p32V_m40C,min)
	cd $(FLOW_WORK)/timing && DRC_ODB=$(FLOW_RESULT)/6_final.odb DRC_REPORT=$(FLOW_WORK)/timing/drc.rpt \
	  $(CLOCKED) openroad -no_init -threads 1 -exit $(CURDIR)/flow/drc.tcl > drc.log 2>&1
	$(PYTHON) -m rontemp.flow $(FLOW_WORK)

clean:
	rm -rf $(BUILD)
