export DESIGN_NAME = sumwake_seq
export DESIGN_NICKNAME = sumwake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sumwake_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/sumwake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The stock grid puts TopMetal1 straps 75.6 um apart, 13.6 um in, so the core
# must be far wider than the 26 cells need.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.3

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The decap cells of the stock list break the rules once routed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill, as in the stock example design
export USE_FILL = 1
