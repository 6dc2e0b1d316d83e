# Stock OpenROAD flow on the sequencer; flow/run.py sets HOGBIT_ROOT and NUM_CORES

export DESIGN_NAME = hogbit_sequencer
export DESIGN_NICKNAME = hogbit_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOGBIT_ROOT)/rtl/hogbit_sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# The platform's OPENROAD_CLKGATE is a plain wire unless this is defined
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(HOGBIT_ROOT)/flow/constraint.sdc

# Timing corners
# At 1.6 V the cold ss library is slower than the hot one, so both ends are
# taken cold (design notes, "Sequencer flow").
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Registers that reset high become a dfrtp between two inverters, because
# the kit's flops with a set input are too slow from clock to Q for the
# 3 ns that the DAC bits are given.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65

# Clock tree
# Larger clusters take fewer clock buffers at the same depth. The tree is
# not balanced to the calibration clock gate's own subtree, which would delay
# the DAC bits' flops by its latency (0.75 ns at the slow corner); the
# registers behind the gate talk to the others only over whole clock periods.
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) -no_insertion_delay
