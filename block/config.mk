# kf_block in OpenROAD-flow-scripts, platform sky130hd: the platform's own scripts (tapcell.tcl,
# pdn.tcl, CTS, the resizer), the library added by its shipped fragment, nothing else changed.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk KANARYFLOP_HOME=$PWD \
#        BLOCK_RTL=build/block/kf_block.v WORK_HOME=build/block/orfs
# (block/flow.py does that, writes the RTL first and checks the result). Values are
# block/spec.yaml's (tests/test_block_spec.py compares them).
export DESIGN_NAME = kf_block
export DESIGN_NICKNAME = kf_block
export PLATFORM = sky130hd

include $(KANARYFLOP_HOME)/lib/orfs/config.mk

export VERILOG_FILES = $(BLOCK_RTL)
export SDC_FILE = $(KANARYFLOP_HOME)/block/kf_block.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.8
export SETUP_SLACK_MARGIN = 0.0
# one thread: the same result run to run
export NUM_CORES = 1
