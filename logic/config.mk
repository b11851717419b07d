# ------------------------------------------------------------------------------
# config.mk    Stock flow settings for the gain-code decoder
# ------------------------------------------------------------------------------
LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----
export DESIGN_NAME       = vglna_decoder
export DESIGN_NICKNAME   = vglna_decoder
export PLATFORM          = sky130hd
export VERILOG_FILES     = $(LOGIC_DIR)/vglna_decoder.sv
export SDC_FILE          = $(LOGIC_DIR)/vglna_decoder.sdc

# ---- floorplan and placement ----
export CORE_UTILIZATION  = 20
export PLACE_DENSITY     = 0.6

# The routed netlist is simulated as transistors, so ports get no delay buffers.
export DONT_BUFFER_PORTS = 1

# ---- repair at both corners ----
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Hold repair is kept to plain buffers, so no line lags the others by a delay
# cell's 0.4 ns. The kit's slow models also leak about 0.4 uA at ss_hot through
# the 0.42/0.5 um hvt pfets of dlygate4sd3_1, against a few nA for the rest of
# the decoder.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* \
                         sky130_fd_sc_hd__clkdlybuf4s*
