# ------------------------------------------------------------------
# config.mk   ORFS configuration of kos_digital
# ------------------------------------------------------------------

KOS_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KOS_ROOT := $(abspath $(KOS_FLOW)/..)

export DESIGN_NAME     = kos_digital
export DESIGN_NICKNAME = kos_digital
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(KOS_ROOT)/rtl/kos_digital.sv
export SDC_FILE           = $(KOS_FLOW)/kos_digital.sdc
export KOS_SDC            = $(SDC_FILE)

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(KOS_FLOW)/tracks.tcl
export FASTROUTE_TCL    = $(KOS_FLOW)/fastroute.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too. Dummy loads are left out,
# because the final report's image step stalled on their open outputs
# (GUI-0111).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KOS_FLOW)/post_cts.tcl

# ------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
