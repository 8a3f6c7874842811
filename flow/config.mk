#----------------------------------------------------------------------
# config.mk  allot_ctrl on the stock flow for ihp-sg13g2
#----------------------------------------------------------------------
export DESIGN_NAME      = allot_ctrl
export DESIGN_NICKNAME  = allot_ctrl
export PLATFORM         = ihp-sg13g2

ALLOT_FLOW             := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ALLOT_RTL              := $(abspath $(ALLOT_FLOW)/../rtl)
export ALLOT_FLOW ALLOT_RTL
export VERILOG_FILES   ?= $(sort $(wildcard $(ALLOT_RTL)/*.sv))
export SDC_FILE         = $(ALLOT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes the first -period of the SDC literally, which is a
# variable there, so synthesis is given the CLKA period here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# both Liberty corners in every timing step
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

#----------------------------------------------------------------------
# Floorplan and placement
#----------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

#----------------------------------------------------------------------
# Clock tree, tracks, fill
#----------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS      = $(ALLOT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(ALLOT_FLOW)/fastroute.tcl

# decap cells break M1.b, so fill only
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
