PYTHON  ?= python3
NGSPICE ?= ngspice

NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

BUILD := build
COSIM := $(BUILD)/sar_ctrl_cosim.so
SHIM  := $(abspath $(BUILD)/shim)
RTL   := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v

CONFIG := signoff/daubranch_sar.toml
JOBS   ?= $(shell nproc)

.PHONY: all setup rtl ramp unit-test logic-test signoff test clean

all: rtl ramp

setup:
	bash .ci/setup

ramp: rtl
	signoff sim $(CONFIG) ramp --corner tt -j 1

unit-test:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS or SIGNOFF OPEN (every failure pending) lets the run through
signoff: rtl
	signoff run $(CONFIG) -j $(JOBS) | tee $(BUILD)/signoff.log
	@echo "pending:"; cat signoff/pending
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

test: rtl unit-test logic-test signoff

rtl: $(COSIM)

# The stock verilator_shim.cpp reads output bits with an int shift, so every bit above 31 of the
# 41-bit output vector comes back wrong. vlnggen is pointed at a copy with 64-bit shifts instead.
$(SHIM)/src/verilator_shim.cpp: $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp
	rm -rf $(SHIM)
	mkdir -p $(SHIM)
	cp -r $(NGSPICE_SCRIPTS)/src $(SHIM)/src
	sed -i 's/(1 << /(1ULL << /g' $@
	! grep -q '(1 << ' $@

$(COSIM): $(RTL) $(SHIM)/src/verilator_shim.cpp
	rm -rf $(BUILD)/sar_ctrl_cosim_obj_dir $@
	echo "set sourcepath = ( $(SHIM) $(NGSPICE_SCRIPTS) )" > $(BUILD)/.spiceinit
	cd $(BUILD) && $(NGSPICE) vlnggen \
		$(abspath rtl/sar_ctrl_cosim.v) $(abspath rtl/sar_ctrl.sv)
	test -f $@

logic-test:
	$(PYTHON) tests/logic/run.py

clean:
	rm -rf $(BUILD)
