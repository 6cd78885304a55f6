export DESIGN_NAME = el_rx_top
TOP_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export SDC_FILE := $(TOP_DIR)/constraint.sdc

include $(TOP_DIR)/../common.mk

export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.72
