export DESIGN_NAME = spread
export DESIGN_NICKNAME = spread
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_HOME)/spread.sv
export SDC_FILE = $(LOGIC_HOME)/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# slow and fast both repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the stock grid's top metal straps need a core of 15 rows, far more than the cells take; edges are on the site grid
export DIE_AREA = 0 0 94.56 94.5
export CORE_AREA = 18.72 18.9 75.84 75.6
export PLACE_DENSITY = 0.6

# fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(LOGIC_HOME)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
