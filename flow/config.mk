# Stock OpenROAD flow for the switch decoder: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build folder>
DECODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DECODER_FLOW)/../rtl/decoder.sv)
export SDC_FILE = $(DECODER_FLOW)/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners of the sign-off timing
export CORNERS = slow fast

# The power grid needs this much room even for a few dozen cells
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# No buffers on the ports. The selects drive one o21ai input each a few microns away, and
# port buffers would double the cells that every whole-DAC simulation carries.
export DONT_BUFFER_PORTS = 1

# Fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Hold repair margin, in ns
export HOLD_SLACK_MARGIN = 0.02
