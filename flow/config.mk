# mastif_ctrl on sky130hd, run from the copy that tools/run_flow.py makes in build/flow
HERE := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = mastif_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HERE)mastif_ctrl.sv
export SDC_FILE = $(HERE)mastif_ctrl.sdc

# corners
# The kit has no ss view at 1.7 V, so the slow corner takes the 1.60 V one below it.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The cells that the RTL places by hand (clock gate, p1 buffer and the drivers of the long wires
# into the analog blocks) are marked dont-touch and the ports are left unbuffered, because
# remove_buffers and timing repair would otherwise drop or resize them.
export PRE_FLOORPLAN_TCL = $(HERE)keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# routing
export OR_SEED = 1
