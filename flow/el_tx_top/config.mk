export DESIGN_NAME = el_tx_top
TOP_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export SDC_FILE := $(TOP_DIR)/constraint.sdc

include $(TOP_DIR)/../common.mk

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
