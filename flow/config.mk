# ===========================================================================
# config.mk: encoder through the stock flow on sg13g2_stdcell
# ===========================================================================
export DESIGN_NAME        = encoder
export DESIGN_NICKNAME    = arnad_encoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ARNAD_ROOT)/rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ARNAD_ROOT)/flow/encoder.sdc

# floorplan
# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.35

# corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.4

# clock tree: the library's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
export MAKE_TRACKS        = $(ARNAD_ROOT)/flow/make_tracks.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
export OR_SEED            = 7
