# KUBAF's overlay of the kit's ihp-sg13g2 platform for OpenROAD-flow-scripts. The kit's own
# config.mk is kept beside this file as config.kit.mk and read first; this file then puts KUBAF's
# site, LEF, Liberty, GDS, ties, buffers, fillers, taps, tracks and power grid in its place.
include $(PLATFORM_DIR)/config.kit.mk

KUBAF_CELLS = INV_X1 INV_X4 BUF_X2 TIEHI TIELO TAP FILL1 FILL4 FA28_X1 MAJN3B_X1 FAMJ_X1 FATG_X1

# One read_lef reads SC_LEF: the site alone; the cells come as additional LEFs.
export SC_LEF = $(KUBAF_ROOT)/build/lef/kubaf12t.lef
export ADDITIONAL_LEFS = $(foreach c,$(KUBAF_CELLS),$(KUBAF_ROOT)/build/lef/$(c).lef)
export LIB_FILES = $(KUBAF_ROOT)/build/lib/tt/kubaf_tt_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(KUBAF_ROOT)/build/lib/ss/kubaf_ss_1p08V_125C.lib
export GDS_FILES = $(foreach c,$(KUBAF_CELLS),$(KUBAF_ROOT)/build/gds/$(c).gds)
export DONT_USE_CELLS = TAP FILL1 FILL4

export PLACE_SITE = kubaf12t
export TIEHI_CELL_AND_PORT = TIEHI L_HI
export TIELO_CELL_AND_PORT = TIELO L_LO
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A X
export ABC_DRIVER_CELL = BUF_X2
export FILL_CELLS = FILL1 FILL4
export TAP_CELL_NAME = TAP
export CTS_BUF_LIST = BUF_X2

# Written at build time from tech/template.toml by block/platform/gen_platform.py.
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# Adders: Yosys's extract_fa finds the full adders, and adder_$(KUBAF_ADDER).v (written by
# gen_platform.py, one for each full adder) makes each of them that cell. The library has no XOR
# or AND gate, so a bit that extract_fa misses cannot be mapped at all. Yosys's carry units are
# therefore built as a ripple carry (lcu_ripple.v), in which it finds every bit; with ORFS's
# Kogge-Stone units it finds 4 of block/adder8's 8 bits, and abc fails on the rest.
KUBAF_ADDER ?= FA28_X1
export ADDER_MAP_FILE = $(PLATFORM_DIR)/adder_$(KUBAF_ADDER).v
ifeq ($(wildcard $(ADDER_MAP_FILE)),)
$(error KUBAF_ADDER=$(KUBAF_ADDER): the platform has no $(ADDER_MAP_FILE))
endif
export SYNTH_OPERATIONS_ARGS ?= -extra-map $(KUBAF_ROOT)/block/platform/lcu_ripple.v
