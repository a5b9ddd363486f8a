# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the trim register
# ---------------------------------------------------------------------------

TRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = sutter_trim_register
export DESIGN_NICKNAME    = sutter_trim_register
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(TRIM_FLOW)/../rtl/sutter_trim_register.sv
export VERILOG_TOP_PARAMS = CHANNELS 16
export SDC_FILE           = $(TRIM_FLOW)/sutter_trim_register.sdc

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# The flow maps the logic with its own abc call, so synth's generic abc pass
# is left out.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# Left to itself, buffer_ports takes the delay cell clkdlybuf4s15_1, which
# spends over 1 ns of SDO's budget at the slow corner. Name a plain buffer.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---------------------------------------------------------------------------
# Timing corners and repair
# ---------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

export OR_SEED = 1
