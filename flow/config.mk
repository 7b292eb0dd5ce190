# Sequencer through the stock OpenROAD flow for sky130hd
export DESIGN_NAME     = skavo_seq
export DESIGN_NICKNAME = skavo_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SKAVO_ROOT)/rtl/skavo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SKAVO_ROOT)/flow/constraint.sdc

# the supply range is 1.62 to 1.98 V and the temperature -20 to 85 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA  = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5
