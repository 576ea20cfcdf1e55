# An 8-bit RTL adder through OpenROAD-flow-scripts on KUBAF's platform, one flow variant for each
# full adder: make -f $FLOW_HOME/Makefile from build/adder8 with KUBAF_ADDER set (the project's
# `make adder8` runs all three).
export DESIGN_NAME = adder8
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(KUBAF_ROOT)/build/block/platform
export FLOW_VARIANT = $(KUBAF_ADDER)

export VERILOG_FILES = $(KUBAF_ROOT)/block/adder8/adder8.v
export SDC_FILE = $(KUBAF_ROOT)/block/adder8/adder8.sdc

# The demonstrator's floorplan (block/config.mk): the core's origin on both track grids, and a core
# large enough for the kit's TopMetal ring and straps.
export DIE_AREA = 0 0 98.88 95.76
export CORE_AREA = 17.76 17.64 81.12 78.12
export PLACE_DENSITY = 0.30
