# hv33 routed block

export DESIGN_NAME = hv33_block
export DESIGN_NICKNAME = hv33

BLOCK_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BLOCK_CELLS := tap fill_1 fill_2 fill_4 fill_8 inv_1 buf_4
BLOCK_LIBERTY := lib/hv33_tt.lib
BLOCK_DONT_USE :=
BLOCK_TAPCELL = $(COMMON_HOME)/tapcell.tcl

include $(BLOCK_HOME)/../common/config.mk

export CORE_UTILIZATION = 40
