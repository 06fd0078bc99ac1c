# the kit's 1.2 V standard cells: this flow shows that the clock logic is synthesisable and
# closes timing in them, while the IP's own clock generator is built of 3.3 V gates
export DESIGN_NAME = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ISOCASH_ROOT)/rtl/clkgen.sv
export SDC_FILE = $(ISOCASH_ROOT)/flow/constraints.sdc

# both corners are repaired, not only the slow one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
