PYTHON  ?= python3
NGSPICE ?= ngspice

NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

BUILD := build
COSIM := $(BUILD)/sar_ctrl_cosim.so
SHIM  := $(abspath $(BUILD)/shim)
RTL   := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v

CONFIG := signoff/daubranch_sar.toml
CORE   := signoff/sar_core.toml
LEAVES := signoff/sar_leaves.toml
JOBS   ?= $(shell nproc)
# the core's and then the leaves' configurations run beside the column's, which is the longest
SIDE_JOBS   ?= $(shell echo $$(( $(JOBS) > 3 ? 2 : 1 )))
COLUMN_JOBS ?= $(shell jobs=$$(( $(JOBS) - $(SIDE_JOBS) )); echo $$(( jobs > 1 ? jobs : 1 )))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup rtl layout layout-picture plots ramp unit-test signoff test clean

all: rtl layout ramp

setup:
	bash .ci/setup

# the ramp's own rows are judged by make test, where a row not yet built is on the pending list
ramp: rtl layout
	signoff sim $(CONFIG) ramp --corner tt -j 1 --out $(BUILD)/ramp_tt | tee $(BUILD)/ramp_tt.log
	grep -q '^ramp tt: code_row1=' $(BUILD)/ramp_tt.log

unit-test:
	$(PYTHON) -m pytest -q tests

# The column's configuration runs beside the core's and the leaves', with the cores shared out, and
# each must pass outright. No run stops another, and the target fails at the end if any failed.
signoff: rtl layout
	{ signoff run $(CORE) -j $(SIDE_JOBS) > $(BUILD)/signoff_core.log; \
	  signoff run $(LEAVES) -j $(SIDE_JOBS) > $(BUILD)/signoff_leaves.log; } & side=$$!; \
	signoff run $(CONFIG) -j $(COLUMN_JOBS) | tee $(BUILD)/signoff.log; \
	wait $$side; \
	echo "== $(CORE)"; cat $(BUILD)/signoff_core.log; \
	echo "== $(LEAVES)"; cat $(BUILD)/signoff_leaves.log
	@echo "pending:"; cat signoff/pending
	@failed=""; \
	for log in $(BUILD)/signoff_core.log $(BUILD)/signoff_leaves.log $(BUILD)/signoff.log; do \
		tail -n 1 $$log | grep -Eq '^SIGNOFF PASS( |$$)' || failed="$$failed $$log"; \
	done; \
	test -z "$$failed" || { echo "no SIGNOFF PASS in$$failed"; exit 1; }

test: rtl layout unit-test signoff

# the committed pictures of the drawn core and of the strip's leaves, made by hand and never in CI
layout-picture: layout
	$${PYTHON_EXE:?PYTHON_EXE must name the Python with the klayout module} layout/picture.py doc/sar_core_layout.png build/gds/sar_core.gds
	$${PYTHON_EXE} layout/picture.py doc/strip_layout.png build/gds/sar_cdac.gds build/gds/sar_sample.gds build/gds/sar_drv.gds

# The datasheet's plots, drawn by hand from a finished signoff run of the column and never in CI.
# RESULTS names that run's output folder.
RESULTS ?= $(BUILD)/signoff/daubranch_sar

plots: layout-picture
	$(PYTHON) doc/plots.py $(RESULTS)

# Always redrawn, because a fault patches a script and a drawing takes seconds. Each cell is drawn in
# its own folder, because Magic reads a stale .mag of the same name back.
DRAWN := sar_core sar_cdac sar_sample sar_drv

layout:
	@test -f "$(MAGICRC)" || { echo "layout: no sky130A magicrc under PDK_ROOT" >&2; exit 1; }
	rm -rf $(BUILD)/layout $(BUILD)/gds
	mkdir -p $(BUILD)/gds
	@for cell in $(DRAWN); do \
		mkdir -p $(BUILD)/layout/$$cell; \
		echo "magic: layout/$$cell.tcl"; \
		(cd $(BUILD)/layout/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout)/$$cell.tcl \
			> magic.log 2>&1 < /dev/null) || { tail -20 $(BUILD)/layout/$$cell/magic.log; exit 1; }; \
		test -s $(BUILD)/gds/$$cell.gds || { echo "layout: no $(BUILD)/gds/$$cell.gds" >&2; exit 1; }; \
	done

# The compiled library must carry the marker that only the patched shim defines. A stock shim, which
# vlnggen takes silently when it misses the patched one, reads every control bit above 31 wrong.
rtl: $(COSIM)
	@nm -D --defined-only $(COSIM) | grep -q ' sar_ctrl_shim_wide$$' || { \
		echo "rtl: $(COSIM) was not compiled from the patched shim in $(SHIM)/src" >&2; \
		echo "rtl: its output bits above 31 would come back wrong, so the library is removed" >&2; \
		rm -f $(COSIM); exit 1; }

# The stock verilator_shim.cpp reads output bits with an int shift, so every bit above 31 of the
# 41-bit output vector comes back wrong. vlnggen is pointed at a copy with 64-bit shifts instead.
$(SHIM)/src/verilator_shim.cpp: $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp
	rm -rf $(SHIM)
	mkdir -p $(SHIM)
	cp -r $(NGSPICE_SCRIPTS)/src $(SHIM)/src
	sed -i 's/(1 << /(1ULL << /g' $@
	! grep -q '(1 << ' $@
	echo 'extern "C" const char sar_ctrl_shim_wide[] = "output bits read with 64-bit shifts";' >> $@

# ngspice's set lowers the case of its value, and vlnggen reads sourcepath with set, so an absolute
# path holding a capital misses the copy. The copy is named relative to build/, where vlnggen runs,
# and the leading ./ makes vlnggen give the compiler an include path that also holds from the
# object folder.
$(COSIM): $(RTL) $(SHIM)/src/verilator_shim.cpp
	rm -rf $(BUILD)/sar_ctrl_cosim_obj_dir $@
	echo "set sourcepath = ( ./shim $(NGSPICE_SCRIPTS) )" > $(BUILD)/.spiceinit
	cd $(BUILD) && $(NGSPICE) vlnggen \
		$(abspath rtl/sar_ctrl_cosim.v) $(abspath rtl/sar_ctrl.sv)
	test -f $@

# Each block bench runs once at every crossing corner, outside CI, one run at a time. A run that
# fails does not stop the others, and the target fails at the end if any did.
.PHONY: crossings crossings-blocks crossings-ramp

crossings: crossings-blocks .WAIT crossings-ramp

crossings-blocks: layout
	mkdir -p $(BUILD)/crossings
	@failed=""; \
	for corner in ss_1v7_85c ff_1v7_85c ff_1v9_m20c tt_rc_high tt_rc_low; do \
		for bench in branch noise dac_settle comp_decision; do \
			run=$(BUILD)/crossings/$$bench.$$corner; \
			start=$$(date +%s); \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out $$run \
				> $$run.log 2>&1 || failed="$$failed $$bench.$$corner"; \
			echo "run time $$(( $$(date +%s) - start )) s" >> $$run.log; \
			echo "== $$bench at $$corner"; grep -v '^row ' $$run.log | cut -c1-400; \
		done; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# The ramp takes about 10 minutes at this corner, with the model's characterisation. Its rows are
# not judged here, so the run passes when the ramp prints its codes.
crossings-ramp: rtl layout
	mkdir -p $(BUILD)/crossings
	@run=$(BUILD)/crossings/ramp.ss_1v7_85c; \
	start=$$(date +%s); \
	signoff sim benches/crossings.toml ramp --corner ss_1v7_85c --samples 0 -j 1 --out $$run > $$run.log 2>&1; \
	echo "run time $$(( $$(date +%s) - start )) s" >> $$run.log; \
	cat $$run.log; \
	grep -q '^ramp ss_1v7_85c: code_row1=' $$run.log

clean:
	rm -rf $(BUILD)
