# kanaryflop in OpenROAD-flow-scripts (platform sky130hd): include this fragment from a design's
# config.mk after setting PLATFORM. It adds the library's views and the hooks its double-height
# cells need, and changes nothing else of the platform:
#
#   export KANARYFLOP_HOME = /path/to/kanaryflop        # the repository, after `make`
#   include $(KANARYFLOP_HOME)/lib/orfs/config.mk
#
# Views: lib/kanaryflop.lef (with the library's SITE kanaryflop_dh, 0.46 x 5.44 um), the tt
# Liberty (the platform times at tt), the cells' GDS from `make` (build/cells). Every library
# cell is dont_use in its Liberty: synthesis and the resizer never pick one, the cells you
# instantiate stay as they are.
#
# Hooks (each runs in the stage named, see the files):
#   PLATFORM_TCL              kanaryflop.tcl: times the sticky latch's preset/clear arcs (the
#                             ERR network) in every stage
#   PRE_PDN_TCL/POST_PDN_TCL  pdn_pre.tcl/pdn_post.tcl: the kanaryflop_dh rows out while pdngen
#                             runs, back after (pdngen picks a followpin's net from the row
#                             orientation and gets the double-height rows' rails wrong)
#   PRE/POST_GLOBAL_ROUTE_TCL clock_pre.tcl/clock_post.tcl: keep each clock's waveform (the
#                             platform's write_ref_sdc.tcl re-creates clocks at a 50 % duty cycle,
#                             which moves the Razor's falling-edge checks)
# The design's SDC sources lib/orfs/kanaryflop.sdc after its clocks (the Razor's checks).
ifndef KANARYFLOP_HOME
$(error KANARYFLOP_HOME is not set: the kanaryflop repository, e.g. export KANARYFLOP_HOME = /path/to/kanaryflop)
endif
KANARYFLOP_ORFS := $(KANARYFLOP_HOME)/lib/orfs
# every MACRO of the LEF, with its GDS
KANARYFLOP_CELLS := $(shell sed -n 's/^MACRO //p' $(KANARYFLOP_HOME)/lib/kanaryflop.lef)
KANARYFLOP_GDS := $(foreach c,$(KANARYFLOP_CELLS),$(KANARYFLOP_HOME)/build/cells/$(c)/$(c).gds)
ifneq ($(words $(wildcard $(KANARYFLOP_GDS))),$(words $(KANARYFLOP_GDS)))
$(error kanaryflop: cell GDS missing under $(KANARYFLOP_HOME)/build/cells: run `make cells` in $(KANARYFLOP_HOME))
endif

export KANARYFLOP_SITE = kanaryflop_dh
export ADDITIONAL_LEFS += $(KANARYFLOP_HOME)/lib/kanaryflop.lef
export ADDITIONAL_LIBS += $(KANARYFLOP_HOME)/lib/kanaryflop__tt_025C_1v80.lib
export ADDITIONAL_GDS += $(KANARYFLOP_GDS)
export ADDITIONAL_SITES += $(KANARYFLOP_SITE)
export PLATFORM_TCL = $(KANARYFLOP_ORFS)/kanaryflop.tcl
export PRE_PDN_TCL = $(KANARYFLOP_ORFS)/pdn_pre.tcl
export POST_PDN_TCL = $(KANARYFLOP_ORFS)/pdn_post.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KANARYFLOP_ORFS)/clock_pre.tcl
export POST_GLOBAL_ROUTE_TCL = $(KANARYFLOP_ORFS)/clock_post.tcl
