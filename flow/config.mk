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
# About 50 sinks need no clkbuf_16, which the tree builder takes for every
# level by default and which spent most of the controller's power.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# PORTS
# The loop from OUTP and OUTN to a line is one latch. A port buffer or a hold
# delay cell on it would only add delay, and the hold is met by the structure.
export DONT_BUFFER_PORTS = 1

# Synthesis and timing-driven placement put buffers on the latch outputs at
# the line ports. They are removed at the floorplan, and setup repair may
# only resize or swap, so no buffer joins the loop later.
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap

# RUN
export NUM_CORES = 1
export OR_SEED = 1
