export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/sar_ctrl.sdc

# Yosys's own reader has no return statement, which resolved_code uses
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# With the default 1 um margin a top pin was left with a met2 spacing violation to VSS
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Only CLK gets a tree. OUTP and OUTN are data on the bit latches, and a tree
# on them would only add delay ahead of the lines.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# TIMING REPAIR
# The comparator-to-line paths cannot close at the slow corner. Buffering
# moves then stacked chains of up to twenty buffers on the latch outputs for
# no gain, and repair over every violating endpoint took most of the run.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone
export TNS_END_PERCENT = 5

# RUN
export NUM_CORES = 1
export OR_SEED = 1
