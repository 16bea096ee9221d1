# boot15 routed block

export DESIGN_NAME = boot15_block
export DESIGN_NICKNAME = boot15

BLOCK_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BLOCK_CELLS := tap fill_1 fill_2 fill_4 fill_8 inv_1 buf_4 bsdrv_4
BLOCK_LIBERTY := lib/boot15_tt.lib
BLOCK_TAPCELL = $(BLOCK_HOME)/tapcell.tcl

# Keep bsdrv_4 out of the flow's own buffering, so that no repair step inserts a
# driver or swaps one in for buf_4 (O1)
BLOCK_DONT_USE := bsdrv_4

include $(BLOCK_HOME)/../common/config.mk

export CORE_UTILIZATION = 40
