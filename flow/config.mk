export DESIGN_NAME = celxo_ready
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CELXO_ROOT)/rtl/celxo_ready.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CELXO_ROOT)/flow/celxo_ready.sdc

# timed at both ends of the range
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# The clock gate is an instance of sg13g2_lgcp_1, which the platform lists as
# don't-use. The list is set here without that cell, with override because the
# platform's config.mk appends to it after this file is read.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# At 25% the core came out too narrow for the platform's TopMetal2 power straps
# (PDN-0185), so the utilisation is set lower.
export CORE_UTILIZATION = 22
export PLACE_DENSITY = 0.6

# Inputs on the left edge, outputs on the bottom edge, the sides that the stock
# pin placer chose before amp_held was added. With its own choice for the new
# port list, ready went to the right edge and the detailed router carried one
# Metal3 spacing violation at that pin from its 4th iteration until its 27th,
# at three times the CPU time of the run.
export IO_CONSTRAINTS = $(CELXO_ROOT)/flow/pins.tcl

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without the platform's decap cells. With sg13g2_decap_4 and sg13g2_decap_8
# in the fill, the routed logic leaked 444 nA in the slow 1.35 V, 125 C view
# against 53 nA without, past the 57 nA that the powerdown bench carries for it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
