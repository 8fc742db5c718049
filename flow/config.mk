# Mode decoder on the stock flow

export DESIGN_NAME = mode_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mode_decoder.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Place the mapped netlist of make decoder, which the logic bench checks, without port buffers
# The whole cell simulates the routed decoder in every operating point, and 27 port buffers made
# each notch run about 15% slower. The mapped netlist already buffers the outputs that copy an input,
# and placement that is not timing-driven keeps those buffers.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/mode_decoder_mapped.v
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# Repair at both corners
# The hold margin covers the 5% derate of the timing after the flow, which the flow itself does not apply.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of 100 um or more, at least 20 um inside the die. The corners sit on the
# site and row grid (0.48 um by 3.78 um), so that the floorplan keeps them as written.
export DIE_AREA = 0 0 141.12 151.2
export CORE_AREA = 20.16 22.68 120.96 128.52

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the seed
export OR_SEED = 1

# Pin sides for the straight wires of the top level
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
