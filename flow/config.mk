# seq on sky130_fd_sc_hd, stock OpenROAD flow
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEGPUMP_ROOT)/rtl/seq.sv
export SDC_FILE = $(NEGPUMP_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# about 70 cells: a fixed die wide enough for two met4 and met5 straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# repair at both Liberty corners, with a hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
