export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SEQ_ROOT)/rtl/*.sv))
export SDC_FILE = $(SEQ_FLOW)/seq.sdc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
