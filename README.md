# KUBAF

KUBAF is a kit of fast full-adder cells for IHP SG13G2, drawn on a taller 12-track row (site
`kubaf12t`, 0.48 x 5.04 um). It is made for a radar chip team whose FMCW accumulators need full
adders with matched Sum and carry delays. The plan is in the project's architecture document; the
cells come from the reference papers, re-sized for the kit's 1.2 V sg13_lv devices. Every figure
and check of the library is made at two corners, tt (1.20 V, 25 C) and ss (1.08 V, 125 C), and
holds there only. No other process or temperature is claimed.

Built so far: the row template (`tech/template.toml`), the KLayout PCell library `KUBAF`
(`pcells/`), the characteriser (`char/`), the template check, the first row's eight cells
(INV_X1, INV_X4, BUF_X2, TIEHI, TIELO, TAP, FILL1, FILL4), the full adders FA28_X1 (the
28-transistor mirror adder, its carry out through three inverters), FAMJ_X1 (the bridge majority
adder, its carry out through three inverters) and FATG_X1 (the hybrid transmission-gate adder,
its carry mux fed from an inner B_d inverter), each at X1 drive, and the bridge majority-not MAJN3B_X1, each through layout, LEF,
extraction, Liberty at tt and ss, Verilog with specify delays, and sign-off; the matched-delay
bench that judges the full adders, FAMJ_X1's hold bench and FATG_X1's level bench; the arc
table beside the kit's own cells (`reports/kit_compare.md`); and a demonstrator block, placed and
routed by OpenROAD-flow-scripts, whose DRC and LVS signoff checks: a 4-bit ripple-carry adder of
each full adder on shared operands, a MAJN3B_X1 vote over their carries out and every other row
cell, tested over all 256 operand pairs in Icarus and on a sampled set in ngspice
(`reports/demonstrator.md`), with a jitter proxy on its carry chains
(`reports/jitter_proxy.md`); and an 8-bit RTL adder that OpenROAD-flow-scripts maps onto each full
adder in turn, routes and signoff checks; and the three current-mode blocks, each a LEF block in a
double guard ring: IBIAS (the unit-current reference, an rppd into an NMOS mirror, its output on a
Metal3 bias track), TERM_IV (the termination, a wide PMOS diode fed through an rhigh resistor) and
CMAJ_X1 (the current-summing majority), with their tables in `reports/current_mode.md`,
`reports/IBIAS.md` and `reports/TERM_IV.md`. Everything the
plan still asks for, and every specification row a cell misses, is listed in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do all the set-up:

    make         # builds every cell's GDS, LEF, extracted netlist, Liberty and Verilog, and the
                 # routed demonstrator block, then signs off the library
    make test    # the project's tests, the template check, the blocks' Icarus tests and routed
                 # checks, then the whole sign-off; prints signoff/pending last (what CI runs)
    make demo-report   # rewrites reports/demonstrator.md (not part of make test)
    make jitter-report # rewrites reports/jitter_proxy.md (not part of make test)
    make ibias-report  # rewrites reports/IBIAS.md (not part of make test)
    make term-report   # rewrites reports/TERM_IV.md (not part of make test)
    make current-mode-report  # rewrites reports/current_mode.md (not part of make test)

`make -j` builds the cells in parallel; each (cell, corner) characterisation uses `CHAR_WORKERS`
ngspice runs at once (default: the machine's cores, one thread each), and the tests run in as many
pytest-xdist workers. `.ci/run` installs what the
project imports beyond the machine's tools (pip: `requirements.txt`, into `$PYTHON_EXE`; apt: make,
if missing) and calls `make test`.

Tools the project needs, all on the machine and none copied into this repository:

- `signoff`, the project's sign-off command: `signoff run signoff/kubaf.toml` judges the library.
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
  that failed is on `signoff/pending`; it is not a sign-off, and no release is cut while the pending
  list holds a row.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (device PCells, layer table, DRC rule values,
  ngspice models).
- KLayout (`klayout -zz`, with `KLAYOUT_PATH` at the kit's `libs.tech/klayout`; the Makefile sets it)
  and `$PYTHON_EXE`, a Python with the klayout module.
- ngspice, Magic and Netgen, which `signoff` runs; OpenSTA (`sta`) for a test of the Liberty.
- OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform (`make block` copies the
  platform into build/block/ and lays block/platform/ over it), and Icarus Verilog.

## Layout of the repository

    tech/template.toml   the one rule file: site, tracks, rails, well edge, taps, bias track
    pcells/kubaf/        PCell library KUBAF (Template, DeviceRow; GuardRing, the double ptap1 and
                         ntap1 ring round a current-mode block; BiasTrack, its Metal3 bias track
                         with via stacks), the cell scripts' helper
                         (cellkit.py) and the row-of-strips helpers for larger cells (strips.py)
    cells/CELL/          CELL.py (layout script), CELL.cdl (written by hand), CELL.v (Verilog model);
                         IBIAS, TERM_IV and CMAJ_X1 are blocks off the row (LEF CLASS BLOCK, no
                         Liberty)
    tools/lef_writer.py  site LEF and cell LEFs from the GDS, the CDL and the rule file (`block`:
                         a current-mode block's, with pins on Metal1 to Metal3)
    char/                characteriser: char.toml (grid, thresholds, cell functions), run.py (ngspice
                         on the netlist from `signoff extract`), liberty.py (the Liberty writer).
                         Every arc starts from the DC operating point, so the Liberty carries no
                         history. FAMJ_X1's arcs from A run longer than its tables when CI switched
                         just before A, because of the charge left on the inner nodes of its carry
                         bridge.
    tools/specify_writer.py  Verilog specify delays from the tt Liberty
    tools/template_check.py  the project's template check: outline, rails, wells, pin track crossings
    lef/, lib/           committed LEF and Liberty; signoff's `rebuilt` compares them with build/
    signoff/             kubaf.toml (configuration), kubaf.limits.toml (the locked specification),
                         kubaf.library.toml (the library's views and corner files, which
                         kubaf.toml and adder8.toml include), pending
    block/               demonstrator: kubaf_demo.v (three structural 4-bit adders rca4_FA28,
                         rca4_FAMJ and rca4_FATG, the vote and the other row cells), SDC, ORFS
                         config.mk, the platform overlay (platform/config.mk, gen_platform.py) and
                         the Icarus test of all 256 operand pairs (tb/)
    block/adder8/        an 8-bit RTL adder (a + b + ci) that ORFS maps onto one full adder,
                         chosen by KUBAF_ADDER: gen_platform.py writes the platform's map file
                         adder_CELL.v for each full adder, and block/platform/lcu_ripple.v builds
                         Yosys's carry units as a ripple carry, in which extract_fa finds every
                         bit; `make adder8` routes it once per full adder, holds each netlist to 8
                         of that cell (tools/adder_map_check.py) and runs all 2^17 input vectors in
                         Icarus; `make adder8-signoff` runs signoff's routed check on each
                         (signoff/adder8.toml, -D adder=CELL)
    benches/             match_FA28_X1.sp, match_FAMJ_X1.sp and match_FATG_X1.sp (the matched-delay
                         benches that signoff runs; one deck, the cell's name changed, written by
                         gen_match.py from the walk in walk.py: 72 timed single-input edges, each
                         transition after each of its three possible predecessors once) and
                         matched.py (their figures over the walk: skew_pct, spread_edge_pct,
                         spread_pct, worst_ps and out_slew_ps); famj_hold.sp (S and CO against their rails with each input
                         state held); fatg_level.sp (FATG_X1's XNOR node H against its rail);
                         fatg_side_driver.sp (FATG_X1's A arcs with pin B held by an ideal source,
                         an INV_X1 or 5 kohm; tests/test_side_driver.py runs it); demo_sample.sp
                         (the block's three adders from the extracted cells on 19 vectors, written
                         by gen_demo.py from block/kubaf_demo.v and tests/cases/demo/vectors.txt)
                         and demo.py (its wrong outputs); ibias_dc.sp and ibias_start.sp (IBIAS's
                         current at each supply and IB voltage, and from power-on); term_dc.sp
                         and term_step.sp (TERM_IV's VOUT against the sunk current, and after it
                         stops); cmaj_swing.sp (CMAJ_X1's output current in its eight input
                         states, IBIAS and TERM_IV around it) and cmaj_step.sp (its delays)
    tools/kitcompare.py  the full adders beside the kit's xor2_1/a21o_1/and2_1 composition in the
                         same bench; `make kit-compare` rewrites reports/kit_compare.md
    tools/demo_report.py the routed block's figures, its Icarus run and the bench demo_sample beside
                         the kit composition; `make demo-report` rewrites reports/demonstrator.md
    tools/jitter.py      the jitter proxy: the demonstrator's carry chain at the supply and 20 and
                         40 mV either side, in ps/mV per edge, beside the kit composition and the
                         cells alone; `make jitter-report` rewrites reports/jitter_proxy.md
    tools/ibias_report.py, tools/term_report.py  IBIAS's and TERM_IV's tables from their benches
                         on the extracted blocks (tools/block_bench.py runs a block's bench);
                         `make ibias-report` and `make term-report` rewrite reports/IBIAS.md and
                         reports/TERM_IV.md
    tools/current_mode.py  the three blocks' swing, current, delay and maximum rate; `make
                         current-mode-report` rewrites reports/current_mode.md
    study/               what explored the design and is not part of the library; reports/ holds
                         its figures, each with the command that remakes it
    study/cells/         the capacitive majority adder FAMJC_X1 and its two variants (no LEF or
                         Liberty); signoff/famjc.toml judges them outside the library, corners tt,
                         ss, sf and fs: `make test` holds their drc, lvs and pex, and `make
                         study-famjc` (study/famjc_study.py, study/benches/famjc_hold.sp and the
                         matched-delay bench) writes build/famjc/famjc_figures.md, whose figures
                         reports/famj_capacitive.md quotes
    study/benches/       small ngspice studies behind design choices, among them fa28_chain.sp
                         (four full adders in ripple, CI0 to CO3)
    study/sizing.py      the full adders' sizing study: a form and its widths drawn, extracted and
                         run in the matched bench, the carry chain and the cell's own bench, one
                         run or a search, and the cell as built with mismatch samples
                         (study/fa28_sizing.py runs it for FA28_X1 under the name its record gives)
    study/runs/          the short records of study/sizing.py's runs, CELL_sizing_runs.md
                         (FA28_X1's is fa28_sizing_runs.md)
    study/stages.py      the time of every inner node that one edge of the matched bench toggles
    study/ibias_sizing.py  IBIAS's sizing on the schematic, and the self-biased form tried for
                         the stretch row (record: study/runs/IBIAS_sizing_runs.md)
    study/term_sizing.py TERM_IV's forms and sizes on the schematic (study/runs/TERM_IV_sizing_runs.md)
    study/cmaj_sizing.py CMAJ_X1's sizes on the schematic in the bench cmaj_swing
    tests/               pytest for the project's own code, run in parallel by pytest-xdist;
                         tests/cases holds inputs the project writes, tests/faults the planted
                         faults that signoff's faults check applies
    doc/design_review.rst  the design review table: each finding with its severity, its fix and
                         the test or run that answers it

Generated files (`lef/*.lef`, `lib/*.lib`, the specify blocks of `cells/CELL/CELL.v`) say so in
their first lines and name their generator. GDS, extracted
netlists, logs and the sign-off's output stay in `build/`, which is never committed.

## Adding a cell

1. `cells/CELL/CELL.py`: a layout script that places `Template` and `DeviceRow` from the KUBAF
   library through `kubaf.cellkit.CellBuilder`, draws its Metal1 wiring, and gives every port a
   Metal1 pin shape and a Metal1 text in the top cell. Pins hold a Metal1 track x Metal2 track
   crossing where a Via1 lands; `make template` holds every cell to the rule file. A cell of many
   devices (FA28_X1, MAJN3B_X1, FAMJ_X1, FATG_X1) is a row of strips through
   `kubaf.strips.StripCell`: its inputs run on Metal1 tracks between the rows, and the nets that
   cross those tracks go on Metal2. A bridge network interleaves two internal nodes along its
   strip, so each row carries two Metal2 straps (`strap`, near the rail and near the gap) and the
   output crosses the gap on Metal2 (`cross`); `Space` leaves open Metal2 tracks where the pins'
   Via1 can land. A column may carry one net in the NMOS row and another in the PMOS row, and a
   gate may be split, its NMOS and PMOS poly on pads of their own (FATG_X1's transmission gates).
   A text on an inner net (FATG_X1's H) is a probe for a bench, never a pin.
2. `cells/CELL/CELL.cdl`, written by hand, never from the layout, with a `*.PININFO` line; a tapless
   cell ties its bodies to VDD and VSS. `cells/CELL/CELL.v`, the Verilog model.
3. Describe its pins and function in `char/char.toml`. Add the cell to `CELLS` in the Makefile and
   to `[library] cells` in `signoff/kubaf.toml`; run `make lef lib verilog` and commit
   `lef/CELL.lef`, `lib/*.lib` and `build/verilog/CELL.v` as `cells/CELL/CELL.v` (signoff's
   `rebuilt` compares the models family by family: a new family of names needs its own entry in
   `signoff/kubaf.toml`); take its row off
   `signoff/pending` once signoff passes it.
4. Every change that lands a row cell also adds it to the demonstrator block: an instance in
   `block/kubaf_demo.v` (named `u_*`, so that it is dont_touch), its LEF, Liberty and GDS in
   `block/platform/config.mk` (`KUBAF_CELLS`), and its function in `block/tb/tb_kubaf_demo.v`.
   signoff's routed check wants every row cell in the block. A cell that joins the bench
   demo_sample also goes into `BENCH_CELLS` in `benches/gen_demo.py`; rerun `gen_demo.py deck`.
