BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPOSITORY := $(abspath $(BLOCK_HOME)/../..)

export DESIGN_NAME = tmr_bank
export DESIGN_NICKNAME = tmr_bank
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_HOME)/tmr_bank.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# hitmr library, as built by make library
export ADDITIONAL_LEFS = $(REPOSITORY)/build/lef/hitmr.lef
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/build/lib/hitmr_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPOSITORY)/build/lib/hitmr_slow_1p08V_125C.lib
# The fast corner is not characterised, so no fast Liberty is added. The platform sets no
# CORNERS and the flow then reads only the typical Liberty, so FAST_LIB_FILES is never read.
export ADDITIONAL_FAST_LIBS =
export ADDITIONAL_GDS = $(REPOSITORY)/build/gds/hitmr_stbuf_1.gds \
  $(REPOSITORY)/build/gds/hitmr_maj3_1.gds $(REPOSITORY)/build/gds/hitmr_nmaj3_1.gds

# The resizer must never pick a hitmr cell of its own, and must never touch the placed ones.
export DONT_USE_CELLS += hitmr_*
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl

# Double-height cells take rows only of their own site, whose rows start on the VSS rails.
export ADDITIONAL_SITES = hitmr_dbl

# floorplan
# The core starts on the 0.48 um site grid and holds 28 single rows. The stock ring needs
# about 17 um around a core of 100 um or more across.
export DIE_AREA = 0 0 141.12 143.64
export CORE_AREA = 17.76 18.9 123.36 124.74
export MAKE_TRACKS = $(BLOCK_HOME)/make_tracks.tcl

# UNDER_STRIPE = 1 makes the second placement, with two Schmitt buffers fixed under
# TopMetal1 stripes of the stock grid.
export UNDER_STRIPE ?= 0
ifeq ($(UNDER_STRIPE),1)
export POST_PDN_TCL = $(BLOCK_HOME)/under_stripe.tcl
endif
