export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/sar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/sar_ctrl.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the hook reads the SDC under this name.
export SAR_CTRL_SDC = $(SDC_FILE)

# ABC takes the period in ps, and the stock flow passes it the SDC's figure in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The repair margins stand in for the 5 % derate, which the flow itself does not apply (1 ns is 5 %
# of the cycle).
export SETUP_SLACK_MARGIN = 1.0
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40

# buffer_ports picks the kit's delay cell clkdlybuf4s15_1 by itself, which costs cmp 0.8 ns at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The port delays follow the clock tree. Timing is therefore repaired in the hook that run.py
# writes, after it has read the SDC again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

export NUM_CORES = 2
