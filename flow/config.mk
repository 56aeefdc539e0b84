export DESIGN_NAME = diocal_cal
export PLATFORM = sky130hd

export DIOCAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(DIOCAL_FLOW)/../rtl/diocal_cal.sv $(DIOCAL_FLOW)/clock_gate.v $(DIOCAL_FLOW)/toggle.v
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(DIOCAL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# The prescaler's clocks exist only once the tree is built, so timing is repaired in the hook after
# it. SDC_FILE is unset by then, and the hook reads the constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DIOCAL_FLOW)/post_cts.tcl
export DIOCAL_SDC = $(SDC_FILE)
