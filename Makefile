PYTHON  ?= python3
NGSPICE ?= ngspice

NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

BUILD := build
COSIM := $(BUILD)/sar_ctrl_cosim.so
SHIM  := $(abspath $(BUILD)/shim)
RTL   := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v

.PHONY: all rtl logic-test clean

all: rtl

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
