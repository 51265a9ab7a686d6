# sar_cal through the stock ORFS flow on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Timing corners
# Both slow views are at 1.60 V, below the 1.71 V minimum. We take the cold
# one because at this voltage the register's clock-to-Q is longer at -40 C
# than at 100 C, and the finished block has 0.3 ns less setup slack there.
# The fast view (-40 C, 1.95 V) lies just beyond the range's fast end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40

# Hold repair aims 0.1 ns past zero, so that placement and routing after it
# leave the hold slack above zero.
export HOLD_SLACK_MARGIN = 0.1
