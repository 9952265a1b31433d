export DESIGN_NAME = pwm_decoder
export DESIGN_NICKNAME = pwm_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECODER_ROOT)/rtl/pwm_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECODER_ROOT)/flow/constraint.sdc

# Slow corner at the lowest supply the kit characterises, fast corner at its fastest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Buffer only the outputs, so BIT reaches its flop with nothing in front of it
export BUFFER_PORTS_ARGS = -outputs

# Repair timing once the tree is built, with port delays taken from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_ROOT)/flow/post_cts.tcl
