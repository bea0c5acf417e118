# stock OpenROAD flow, with every result under build/flow
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
WORK_HOME ?= $(PROJECT_ROOT)/build/flow
NUM_CORES ?= 3
FLOW := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(PROJECT_ROOT)/flow/config.mk \
	WORK_HOME=$(WORK_HOME) PROJECT_ROOT=$(PROJECT_ROOT) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

all:
	$(FLOW) finish

clean:
	rm -rf $(WORK_HOME)
