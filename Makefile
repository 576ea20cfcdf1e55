# KUBAF: build and sign off the cell library.
#   make          GDS, LEF and extracted netlists of every cell, then `signoff run` (the sign-off)
#   make test     the project's own tests, the template check, the blocks' Icarus tests and routed
#                 checks, then `signoff run` whole; prints signoff/pending last
# Every target has real file dependencies; a target that cannot run fails (set -e, pipefail).
# `make -j` builds the cells in parallel.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

PYTHON ?= $(PYTHON_EXE)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIG := signoff/kubaf.toml
KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

CELLS := INV_X1 INV_X4 BUF_X2 TIEHI TIELO TAP FILL1 FILL4 FA28_X1 MAJN3B_X1 FAMJ_X1 FATG_X1
SITE := kubaf12t
CORNERS := tt ss
LIBNAME_tt := kubaf_tt_1p20V_25C
LIBNAME_ss := kubaf_ss_1p08V_125C
# ngspice workers per (cell, corner) target, and pytest workers: the machine's cores (each ngspice
# run has one thread).
CHAR_WORKERS ?= $(shell nproc)
RULES := tech/template.toml
PCELLS := $(wildcard pcells/kubaf/*.py)

# current-mode blocks: LEF CLASS BLOCK in a guard ring, off the row, no Liberty
BLOCK_CELLS := IBIAS TERM_IV CMAJ_X1

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BLOCK_VIEWS := $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=build/lef/%.lef) \
  $(BLOCK_CELLS:%=build/extracted/%.spice)
CHAR_SRC := char/char.toml char/logic.py char/sim.py char/run.py signoff/kubaf.limits.toml
CHARS := $(foreach c,$(CORNERS),$(CELLS:%=build/char/$(c)/%.json))
LIBS := $(foreach c,$(CORNERS),build/lib/$(c)/$(LIBNAME_$(c)).lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
MODELS := $(foreach c,$(CELLS),cells/$(c)/$(c).v)
BLOCK_DIR := build/block
BLOCK_RESULTS := $(BLOCK_DIR)/results/ihp-sg13g2/kubaf_demo/base
BLOCK_SRC := block/config.mk block/kubaf_demo.v block/kubaf_demo.sdc block/dont_touch.tcl

.PHONY: all gds lef extract char lib verilog template block block-sim kit-compare demo-report jitter-report ibias-report term-report current-mode-report famjc-drawn study-famjc signoff test pytest pending tools clean
all: signoff

# Fail at once, and say which, when a tool or the kit is missing.
tools:
	@test -n "$(PYTHON)" || { echo "error: PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	@test -d "$(KLAYOUT_PATH)" || { echo "error: the kit's KLayout folder $(KLAYOUT_PATH) is missing (PDK_ROOT=$(PDK_ROOT))"; exit 1; }
	@for t in $(KLAYOUT) $(SIGNOFF) $(PYTHON) iverilog vvp; do command -v $$t >/dev/null || { echo "error: $$t not found"; exit 1; }; done

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
char: $(CHARS)
lib: $(LIBS)
verilog: $(VERILOG)

# The kit's PCell library writes its preprocessed modules to TMPDIR and deletes them after loading,
# so each run gets a folder of its own: under make -j, runs sharing /tmp removed each other's files.
define DRAW
@mkdir -p $(@D) build/tmp/gds-$*
TMPDIR=$(CURDIR)/build/tmp/gds-$* $(KLAYOUT) -zz -r $< -rd out=$@
@test -s $@ || { echo "error: $< wrote no $@"; exit 1; }
endef

build/gds/%.gds: cells/$$*/$$*.py $(PCELLS) $(RULES) | tools
	$(DRAW)

build/lef/$(SITE).lef: tools/lef_writer.py $(RULES) pcells/kubaf/rules.py | tools
	$(PYTHON) tools/lef_writer.py site $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl tools/lef_writer.py $(RULES) pcells/kubaf/rules.py | tools
	$(PYTHON) tools/lef_writer.py cell $< cells/$*/$*.cdl $@

$(BLOCK_CELLS:%=build/lef/%.lef): build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl tools/lef_writer.py $(RULES) pcells/kubaf/rules.py | tools
	$(PYTHON) tools/lef_writer.py block $< cells/$*/$*.cdl $@

# The netlist that signoff re-simulates and that the characteriser reads.
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG) | tools
	$(SIGNOFF) extract $(CONFIG) $*
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

# Characterisation: one target per (cell, corner), each with its own run folders.
define CORNER_RULES
build/char/$(1)/%.json: build/extracted/%.spice $(CHAR_SRC) | tools
	$$(PYTHON) char/run.py $$* $(1) --workers $$(CHAR_WORKERS)

build/lib/$(1)/$(LIBNAME_$(1)).lib: $(CELLS:%=build/char/$(1)/%.json) $(CELLS:%=build/lef/%.lef) char/liberty.py | tools
	$$(PYTHON) char/liberty.py $(1) $$@ $(CELLS)
endef
$(foreach c,$(CORNERS),$(eval $(call CORNER_RULES,$(c))))

# Verilog models with specify delays from the tt Liberty (committed as cells/CELL/CELL.v).
build/verilog/%.v: cells/$$*/$$*.v build/lib/tt/$(LIBNAME_tt).lib tools/specify_writer.py char/char.toml | tools
	$(PYTHON) tools/specify_writer.py build/lib/tt/$(LIBNAME_tt).lib $* $< $@

# The arc table of the full adders beside the kit's xor2_1/a21o_1/and2_1 composition, on the kit
# cells' netlists from `signoff extract` (reports/kit_compare.md is committed; it names its run).
FA_CELLS := FA28_X1 FAMJ_X1 FATG_X1
KIT_CELLS := sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED): $(CONFIG) | tools
	$(SIGNOFF) extract $(CONFIG) $(basename $(@F))
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

build/kitcompare/kit_compare.md: tools/kitcompare.py benches/match_FA28_X1.sp benches/matched.py benches/walk.py \
  $(KIT_EXTRACTED) $(FA_CELLS:%=build/extracted/%.spice) build/extracted/INV_X1.spice \
  $(FA_CELLS:%=build/lef/%.lef) char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	CHAR_WORKERS=$(CHAR_WORKERS) $(PYTHON) tools/kitcompare.py $@ $(FA_CELLS)

kit-compare: build/kitcompare/kit_compare.md
	cp $< reports/kit_compare.md

# The demonstrator's report: the routed block's figures, its Icarus run, and the bench demo_sample
# at each corner beside the kit composition (reports/demonstrator.md is committed; it names its run).
build/demo/demonstrator.md: tools/demo_report.py tools/kitcompare.py benches/gen_demo.py benches/demo.py \
  benches/gen_match.py tests/cases/demo/vectors.txt block/tb/tb_kubaf_demo.v $(MODELS) \
  $(BLOCK_RESULTS)/6_final.odb $(KIT_EXTRACTED) $(EXTRACTED) char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	CHAR_WORKERS=$(CHAR_WORKERS) $(PYTHON) tools/demo_report.py $@

demo-report: build/demo/demonstrator.md
	cp $< reports/demonstrator.md

# The jitter proxy: the demonstrator's carry chain at the nominal supply and 20 and 40 mV either
# side, beside the kit composition (reports/jitter_proxy.md is committed; it names its run).
build/jitter/jitter_proxy.md: tools/jitter.py tools/demo_report.py tools/kitcompare.py benches/gen_demo.py \
  benches/demo.py benches/gen_match.py $(KIT_EXTRACTED) $(EXTRACTED) char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	CHAR_WORKERS=$(CHAR_WORKERS) $(PYTHON) tools/jitter.py $@

jitter-report: build/jitter/jitter_proxy.md
	cp $< reports/jitter_proxy.md

# IBIAS's table: its benches on the extracted block at each corner (reports/IBIAS.md is committed;
# it names its run).
build/ibias/IBIAS.md: tools/ibias_report.py tools/block_bench.py benches/ibias_dc.sp benches/ibias_start.sp \
  build/extracted/IBIAS.spice char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	$(PYTHON) tools/ibias_report.py $@

ibias-report: build/ibias/IBIAS.md
	cp $< reports/IBIAS.md

# TERM_IV's table: its benches on the extracted block, read by the extracted INV_X1, at each corner
# (reports/TERM_IV.md is committed; it names its run).
build/term/TERM_IV.md: tools/term_report.py tools/block_bench.py benches/term_dc.sp benches/term_step.sp \
  build/extracted/TERM_IV.spice build/extracted/INV_X1.spice char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	$(PYTHON) tools/term_report.py $@

term-report: build/term/TERM_IV.md
	cp $< reports/TERM_IV.md

# The current-mode blocks' tables (swing, current, delay, maximum rate) at each corner
# (reports/current_mode.md is committed; it names its run).
build/current_mode/current_mode.md: tools/current_mode.py tools/block_bench.py tools/ibias_report.py \
  tools/term_report.py benches/cmaj_swing.sp benches/cmaj_step.sp benches/ibias_dc.sp benches/ibias_start.sp \
  benches/term_dc.sp benches/term_step.sp $(BLOCK_CELLS:%=build/extracted/%.spice) build/extracted/INV_X1.spice \
  char/sim.py signoff/kubaf.limits.toml | tools
	@mkdir -p $(@D)
	$(PYTHON) tools/current_mode.py $@

current-mode-report: build/current_mode/current_mode.md
	cp $< reports/current_mode.md

# The capacitive majority adder study (signoff/famjc.toml, corners tt, ss, sf and fs): its cells are
# in study/cells/, not in the library. `make test` holds their drc, lvs and pex (signoff's verdict
# PARTIAL exits 0, FAIL exits 1); `make study-famjc` runs the benches, whose figures
# reports/famj_capacitive.md names.
FAMJC_CONFIG := signoff/famjc.toml
FAMJC_CELLS := FAMJC_X1 FAMJCK_X1 FAMJCM_X1
FAMJC_CORNERS := tt ss sf fs
FAMJC_SAMPLES := 30

$(FAMJC_CELLS:%=build/gds/%.gds): build/gds/%.gds: study/cells/$$*/$$*.py study/cells/FAMJC_X1/FAMJC_X1.py $(PCELLS) $(RULES) | tools
	$(DRAW)

$(FAMJC_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds study/cells/$$*/$$*.cdl $(FAMJC_CONFIG) | tools
	$(SIGNOFF) extract $(FAMJC_CONFIG) $*
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

build/famjc/lef/%.lef: build/gds/%.gds study/cells/$$*/$$*.cdl tools/lef_writer.py $(RULES) pcells/kubaf/rules.py | tools
	@mkdir -p $(@D)
	$(PYTHON) tools/lef_writer.py cell $< study/cells/$*/$*.cdl $@

famjc-drawn: $(FAMJC_CELLS:%=build/gds/%.gds) $(FAMJC_CELLS:%=build/famjc/lef/%.lef) \
  build/gds/INV_X1.gds build/gds/TAP.gds | tools
	$(SIGNOFF) run $(FAMJC_CONFIG) --only drc,lvs,pex

study-famjc: $(FAMJC_CELLS:%=build/extracted/%.spice) build/extracted/INV_X1.spice | tools
	$(PYTHON) study/famjc_study.py build/famjc $(FAMJC_CORNERS) --samples $(FAMJC_SAMPLES)

# The demonstrator block through OpenROAD-flow-scripts, on a copy of the kit's platform with
# block/platform/ laid over it (nothing is copied from $(FLOW_HOME) into the repository).
$(BLOCK_DIR)/platform/config.mk: block/platform/config.mk block/platform/gen_platform.py $(RULES) build/lef/TAP.lef | tools
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "error: FLOW_HOME has no ihp-sg13g2 platform"; exit 1; }
	rm -rf $(BLOCK_DIR)/platform && mkdir -p $(BLOCK_DIR)
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK_DIR)/platform
	mv $(BLOCK_DIR)/platform/config.mk $(BLOCK_DIR)/platform/config.kit.mk
	$(PYTHON) block/platform/gen_platform.py $(BLOCK_DIR)/platform build/lef/TAP.lef
	cp block/platform/config.mk $@

$(BLOCK_RESULTS)/6_final.odb: $(BLOCK_DIR)/platform/config.mk $(BLOCK_SRC) $(GDS) $(LEF) $(LIBS)
	rm -rf $(BLOCK_DIR)/results $(BLOCK_DIR)/logs $(BLOCK_DIR)/reports $(BLOCK_DIR)/objects
	cd $(BLOCK_DIR) && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk KUBAF_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)
	@test -s $@ && test -s $(BLOCK_RESULTS)/6_final.gds && test -s $(BLOCK_RESULTS)/6_final.v \
	  || { echo "error: the flow wrote no 6_final.odb, .gds and .v"; exit 1; }

block: $(BLOCK_RESULTS)/6_final.odb

# The routed netlist in Icarus with the cells' Verilog models, against a + b over all 256 operand
# pairs; then the routed adders, tie and vote against the wiring of the bench demo_sample.
block-sim: $(BLOCK_RESULTS)/6_final.odb block/tb/tb_kubaf_demo.v $(MODELS) benches/gen_demo.py | tools
	@mkdir -p $(BLOCK_DIR)/sim
	iverilog -g2012 -o $(BLOCK_DIR)/sim/tb.vvp block/tb/tb_kubaf_demo.v $(BLOCK_RESULTS)/6_final.v \
	  $(MODELS)
	vvp -n $(BLOCK_DIR)/sim/tb.vvp | tee $(BLOCK_DIR)/sim/tb.out
	@grep -q "^block-sim: 256 of 256 vectors agree" $(BLOCK_DIR)/sim/tb.out
	$(PYTHON) benches/gen_demo.py same-wiring $(BLOCK_RESULTS)/6_final.v

# RTL adders on the full adders: block/adder8 (assign {co, s} = a + b + ci) through
# OpenROAD-flow-scripts once for each full adder, which KUBAF_ADDER gives the platform's
# ADDER_MAP_FILE, each in a flow variant of its own under build/adder8. After each flow
# tools/adder_map_check.py holds the synthesised and routed netlists to 8 of that full adder and
# none of the other two, and Icarus runs every (a, b, ci) on the routed netlist.
#   make adder8          the three flows and their checks
#   make adder8-signoff  signoff's routed check (DRC and LVS) on each routed adder
ADDER8_DIR := build/adder8
ADDER8_RESULTS := $(ADDER8_DIR)/results/ihp-sg13g2/adder8
ADDER8_SRC := block/adder8/config.mk block/adder8/adder8.v block/adder8/adder8.sdc block/platform/lcu_ripple.v
ADDER8_SIGNOFF := $(FA_CELLS:%=adder8-signoff-%)

.PHONY: adder8 adder8-signoff $(ADDER8_SIGNOFF)

# gen_platform.py writes the adder maps from the full adders' models; the library's views and
# corner files that kubaf.toml held are in kubaf.library.toml
$(BLOCK_DIR)/platform/config.mk: $(foreach c,$(FA_CELLS),cells/$(c)/$(c).v)
$(EXTRACTED) $(KIT_EXTRACTED): signoff/kubaf.library.toml

$(FA_CELLS:%=$(ADDER8_RESULTS)/%/6_final.odb): $(ADDER8_RESULTS)/%/6_final.odb: $(BLOCK_DIR)/platform/config.mk \
  $(ADDER8_SRC) $(GDS) $(LEF) $(LIBS) | tools
	rm -rf $(foreach d,results logs reports objects,$(ADDER8_DIR)/$(d)/ihp-sg13g2/adder8/$*)
	mkdir -p $(ADDER8_DIR)
	cd $(ADDER8_DIR) && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/adder8/config.mk KUBAF_ROOT=$(CURDIR) KUBAF_ADDER=$* NUM_CORES=$(shell nproc)
	@test -s $@ && test -s $(@D)/6_final.gds && test -s $(@D)/6_final.v \
	  || { echo "error: the $* flow wrote no 6_final.odb, .gds and .v"; exit 1; }

$(ADDER8_DIR)/%.map.txt: $(ADDER8_RESULTS)/%/6_final.odb tools/adder_map_check.py | tools
	$(PYTHON) tools/adder_map_check.py --cell $* --bits 8 $(ADDER8_RESULTS)/$*/1_2_yosys.v \
	  $(ADDER8_RESULTS)/$*/6_final.v | tee $@

$(ADDER8_DIR)/%.sim.txt: $(ADDER8_RESULTS)/%/6_final.odb block/adder8/tb_adder8.v $(MODELS) | tools
	iverilog -g2012 -o $(ADDER8_DIR)/$*.vvp block/adder8/tb_adder8.v $(ADDER8_RESULTS)/$*/6_final.v $(MODELS)
	vvp -n $(ADDER8_DIR)/$*.vvp | tee $@
	@grep -q "^adder8-sim: 131072 of 131072 vectors agree" $@

adder8: $(FA_CELLS:%=$(ADDER8_DIR)/%.map.txt) $(FA_CELLS:%=$(ADDER8_DIR)/%.sim.txt)

# signoff/adder8.toml with -D adder=CELL; PARTIAL (the routed check passed) exits 0, FAIL exits 1
adder8-signoff: $(ADDER8_SIGNOFF)

$(ADDER8_SIGNOFF): adder8-signoff-%: $(ADDER8_RESULTS)/%/6_final.odb signoff/adder8.toml | tools
	$(SIGNOFF) run signoff/adder8.toml -D adder=$* --only routed

# The sign-off: its last line is the verdict; only SIGNOFF PASS is signed off. OPEN (all that fails
# is on signoff/pending) exits 0, FAIL exits 1 and fails this target.
signoff: $(GDS) $(LEF) $(EXTRACTED) $(BLOCK_VIEWS) $(LIBS) $(VERILOG) $(BLOCK_RESULTS)/6_final.odb | tools
	$(SIGNOFF) run $(CONFIG)

# The project's own template check (tech/template.toml) on every cell; a miss fails the build.
template: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) tools/template_check.py | tools
	$(PYTHON) tools/template_check.py --schematics cells $(GDS)

# The tests in CHAR_WORKERS pytest-xdist workers. The netlists and LEFs that tests read are made
# first, so that no two workers run the same make target at once.
pytest: $(EXTRACTED) build/extracted/FAMJC_X1.spice $(LEF) $(BLOCK_VIEWS) | tools
	$(PYTHON) -m pytest -q -rxX -n $(CHAR_WORKERS) tests

pending:
	@echo "== signoff/pending: open items (no release while this holds a row) =="
	@grep -vE '^\s*(#|$$)' signoff/pending

test: pytest template block-sim adder8 adder8-signoff famjc-drawn signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
