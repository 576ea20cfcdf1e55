=========================
KUBAF design review table
=========================

The table gives each finding of the plan's design review (R1 to R26), each case of the second
review of the plan (cases 1 to 4, whose figures and commands are in the report "Second review of
the plan: measured figures") and a later finding on the documents (D1), with its severity, its
fix, and the test or run that covers it with its state.
Severity is high where a wrong cell could be built or signed off, medium where a check, limit or
run would fail or judge the wrong thing, and low where only run time, the size of a change or the
procedure is at stake.

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 26 16

   * - Finding
     - Severity
     - Fix
     - Test or run
     - State
   * - R1. Tapless row cells had unconnected bodies, so lvs failed and the extracted well floated.
     - high
     - The CDL ties the bodies to VDD and VSS, and ``tap = "TAP"`` is set in [library].
     - ``signoff run signoff/kubaf.toml`` in ``make test`` (lvs and pex of INV_X1, and routed,
       which compares each transistor's body in the demonstrator)
     - answered on the current tree
   * - R2. FATG_X1 as first planned gave CO = 0 for A = B = 1 and CI = 0, and an inverted Sum on
       all eight vectors.
     - high
     - The cell works on inverted operands from input inverters, with output inverters. Its CDL
       header tabulates all eight rows.
     - signoff logic on FATG_X1 at tt and ss, in ``signoff run signoff/kubaf.toml`` on tree
       4ae283f (2026-12-20): the extracted cell does what its Verilog model and its
       Liberty function say for S and CO at both corners (its 8 items of the 49 passed). The CDL header
       gives H, CI_b, SUM_b, CO_b, S and CO for the eight input states.
     - answered for FATG_X1
   * - R3. FAMJ_X1's floating node started low from ``.op``, so S never switched and the measure
       failed.
     - medium
     - Each side state is reached by a transient sequence from the long-hold state. Where signoff
       cannot serve the cell, a tool row stands.
     - signoff logic and arcs on FAMJ_X1 in ``signoff run signoff/kubaf.toml`` (2026-12-20):
       logic passed FAMJ_X1's function at tt and ss, and arcs its Liberty against fresh ngspice
       runs. The bridge form drives every node in every input state, so each run may start from
       ``.op``.
     - answered for FAMJ_X1 (the bridge form). The capacitive form's floating node is open
       (plan:FAMJ_capacitive_16T).
   * - R4. The demonstrator left out MAJN3B_X1, so routed would fail, and repair steps could
       remove single-use instances.
     - medium
     - A MAJN3B_X1 votes over the three CO3, the hand-placed instances are dont_touch, and each
       change that lands a row cell adds it to the block.
     - ``make block`` (ORFS on the overlay platform), then ``signoff run signoff/kubaf.toml
       --only routed``: 14 of 14 items, with the three 4-bit adders (twelve full adders), the
       vote u_vote over their CO3 and the other row cells, 19 instances dont_touch (2026-12-21).
       ``make block-sim`` runs all 256 operand pairs on the routed netlist in Icarus and finds
       the routed adders, tie and vote wired as the bench demo_sample wires them. The bench holds
       the row demo_errors at 0 wrong outputs at tt and ss (reports/demonstrator.md).
     - answered on the current tree. The Icarus test cannot tell which carries the vote reads,
       because the three adders agree on every vector (a listed miss in tests/test_block_tb.py).
   * - R5. Datasheets compared by rebuilt came from the run's own report, which a clean clone
       lacks.
     - medium
     - Datasheets are made only from inputs that exist before ``signoff run``. Figures of the
       report go to reports/.
     - signoff rebuilt on a clean clone in CI
     - open (plan:datasheets)
   * - R6. FAMJ_X1 with its inputs held could drift past its trip point by gate leakage, which
       6 ns vectors never see.
     - high
     - A hold bench and the row famj_hold (``.op`` in the eight input states, outputs within 10 %
       of their rails, tt and ss), with no assumed start value.
     - famj_hold in ``signoff run signoff/kubaf.toml`` (2026-12-20): hold_error_pct at most
       9.6e-5 % over tt and ss. The bench's tests hold it to a stub cell 9.9 % and 10.1 % off in
       one state, to two states off by 5 % and 8 % in either order, and to swapped senses of S
       and CO (100 %).
     - answered for FAMJ_X1 (the bridge form). The capacitive form is open
       (plan:FAMJ_capacitive_16T).
   * - R7. The CI budget did not scale from 8 cores to 2 (19 minutes on 8 cores become 67 on 2).
     - low
     - The bar is S + 4 P <= 50 minutes from the per-step split. An 8-core run over 12 minutes is
       also timed under ``taskset -c 0,1``.
     - Each step of ``make test`` timed as a whole process, one run each, on a clean clone of
       7527409 (the demonstrator's adders, the RTL adders and the three current-mode blocks) on
       the 8-core development machine with nothing else running, make without -j as CI runs it.
       A step counts as parallel where it runs several processes at once. Serial part 300.1 s:
       gds 35.2 s, extract and lef 17.8 s, lib 0.3 s, verilog 9.8 s, template 0.3 s, block
       51.5 s, block-sim 0.1 s, adder8 (three flows and their checks) 157.4 s, adder8-signoff
       27.7 s. Parallel part 505.0 s: pytest 97.8 s (322.7 s of CPU in eight workers), char
       206.9 s, the study cells' drc, lvs and pex 15.5 s, signoff 184.8 s. S + 4 P = 2,320.1 s
       (38.7 minutes), against 32.6 minutes on 3c2f1c7. ``.ci/run`` under ``taskset -c 0,1``
       with an empty HOME on a clean clone of 7527409 took 1,552 s for ``make test`` (pytest
       211.6 s in two workers) and 25.9 minutes in all, against 21.7 minutes on 3c2f1c7.
     - met on 7527409: S + 4 P is 38.7 minutes against 50, and the two-core run holds the
       60-minute limit. Each change re-measures it.
   * - R8. Output inverters restore a cut XNOR feedback, so the fault could pass logic and fail
       only rebuilt.
     - medium
     - The row fatg_level holds H (labelled in the top cell) in the eight input states. The fault
       build remakes only the GDS and netlist.
     - fatg_level and faults in ``signoff run signoff/kubaf.toml`` on tree 4ae283f
       (2026-12-20): h_error_pct 5.6e-5 % at tt and 4.4e-4 % at ss on the cell as built. The
       fault fatg_feedback (the restoring pair cut from A_b in the layout script and the CDL) is
       caught by spec:fatg_level at 19.62 % (ss), through states 001, 100 and 101 (and 000 at
       tt). The bench's tests hold it to a stub 9.9 % and 10.1 % off in one state, to two states
       off by 5 % and 8 % in either order, and to a swapped sense (100 %). After the X1 re-sizing
       (tree b3f0173, form tg9): 4.7e-5 % and 5.3e-4 % on the cell as built, and with the patch
       applied in a clone 17.67 % (tt) and 19.94 % (ss), from the same four states.
     - answered for FATG_X1 (report "FATG_X1 sizing")
   * - R9. Halving the IBIAS mirror ratio moved the diode-load voltage by about 8 %, less than
       the corners move it.
     - medium
     - CMAJ_X1's swing is an output current (the eight-state gap of case 2). The TERM_IV voltage
       is reported.
     - signoff faults (ibias_ratio must fail the CMAJ swing row): ``signoff run
       signoff/kubaf.toml`` in ``make test`` catches it (faults 5 of 5, 2026-12-21). The patch
       halves IBIAS's MN2 in its layout script and CDL alike, and lvs still passes.
     - answered on the current tree
   * - R10. A 10 % skew target could not close for FA28_X1 or FAMJ_X1 (about 40 % estimated at
       FO4).
     - medium
     - Binding rows of skew <= 25 % and spread per edge <= 30 % for every FA cell, with stretch
       rows at 10 % and 15 %.
     - the skew and spread rows in ``signoff run signoff/kubaf.toml`` on the walk of R26, at tt
       and ss. FA28_X1 at X1 drive (tree 6350c86, report "FA28_X1 sizing"): fa28_skew 13.1 % and
       12.5 % (met), fa28_spread 42.0 % and 41.4 % (missed, kubaf:spec:fa28_spread, five recorded
       attempts; before the re-sizing, on tree e15acbd, 24.6/23.8 % and 32.7/32.2 %). On tree
       e15acbd, FAMJ_X1: famj_skew 17.1 % and 16.6 % (met),
       famj_spread 133.0 % and 132.7 % (missed, kubaf:spec:famj_spread; report "FAMJ_X1
       sizing"). FATG_X1: fatg_skew 22.6 % and 22.0 %, fatg_spread 28.1 % and 27.5 % (met). At X1
       drive (tree b3f0173, ``study/sizing.py CELL run`` on the cells as built): FAMJ_X1 with CO
       through three inverters, famj_skew 15.5 % and 13.3 % (met), famj_spread 127.8 % and
       127.2 % (missed); FATG_X1 with the mux on B_d, fatg_skew 20.9 % and 18.9 %, fatg_spread
       22.3 % and 22.0 % (met). The stretch rows at 10 % and 15 % are missed by all three
       (plan:FA28_X1:stretch and the two others).
     - answered for FATG_X1. FA28_X1 and FAMJ_X1 miss their spread rows.
   * - R11. Characterisation alone would take about 36 minutes on 2 cores (126 runs of about
       37 s).
     - low
     - One transient per (input, side state, edge) measures S and CO together. Runs and
       core-seconds are reported.
     - the FA28_X1 characterisation runs (``make char lib`` from a clean clone, two runs): 13
       ngspice runs and 600 transients per corner, 294,831 time points and 291 to 309 s of runs at
       tt, 427,372 points and 345 to 377 s at ss. On 2 cores this cell takes about 5.5 minutes
       (report "Characterisation window: time points and the Liberty it gives").
       FAMJ_X1 (``make char``, 4 workers): 13 runs and 600 transients per corner, 277,154 points
       and 247.7 s of runs at tt, 398,875 points and 313.8 s at ss. MAJN3B_X1 (2 workers): 7 runs
       and 300 transients per corner, 66.0 s at tt and 77.7 s at ss. FATG_X1 (``make lib``
       in the timed clean clone of 69140a9, 8 workers): 13 runs and 600 transients per corner,
       358,079 points and 163.5 s of runs at tt, 527,508 points and 304.8 s at ss.
     - answered for FA28_X1, FAMJ_X1 and FATG_X1
   * - R12. The spread mixed both edges, which even the kit's single gates miss (xor2_1 A arc
       39 %).
     - medium
     - Spread per edge (spread_edge_pct) is the binding figure, and both edges together
       (spread_pct) a stretch figure.
     - fa28_spread in signoff spec on the walk (tree e15acbd): FA28_X1's spread per edge is
       32.7 % at tt, while both edges together give 47.8 %. The characteriser keeps each edge
       apart (in the committed tt Liberty, INV_X1 with 0.09 ns slew and 13 fF rises in 78.6 ps
       and falls in 78.0 ps).
     - answered for FA28_X1
   * - R13. The first step was about five times the size of one change.
     - low
     - The first step is split into four changes (template and first cells, characteriser, the
       rest of the first row, the block).
     - the project's history, which built the first step in those four changes
     - answered on the current tree
   * - R14. Fault builds ran on through make, so the rebuilt Liberty absorbed the fault.
     - medium
     - Each [[fault]] builds only its cell's GDS and netlist.
     - signoff faults in ``signoff run signoff/kubaf.toml`` (2026-12-20): famj_cout_gate, whose
       build is ``make build/gds/FAMJ_X1.gds build/extracted/FAMJ_X1.spice``, was caught by
       logic (FAMJ_X1's S at 1.2 V in state A=1 B=0 CI=1 where the model says 0) in 11 s.
     - answered for famj_cout_gate. Each later fault builds its own cell alone.
   * - R15. A 10 % jitter cross-check was within numerical noise (3 ps on a 300 ps chain needs
       0.3 ps).
     - medium
     - Central differences at +-20 and +-40 mV with reltol 1e-5 and tmax 0.5 ps in that bench
       only, agreement within 25 % with the cells simulated alone, and a check of the sense.
     - ``make jitter-report`` on a clean clone of 6c3ef3f (reports/jitter_proxy.md): from 40 mV
       below the supply to 40 mV above it, the chains speed up by 71 to 348 ps, and the figures
       over 20 and 40 mV differ by less than 1 %. Every chain of the three cells lies within 4 % of its cells
       simulated alone (25 % allowed) at tt and ss, and every delay grows at each step down in
       supply. tests/test_jitter.py repeats both checks on FA28_X1 at tt.
     - answered on the current tree
   * - R16. The lead paper's capacitive 5-input majority-not does not hold state in SG13G2 (wrong
       side of the trip point in 29 of 30 cases).
     - high
     - The capacitive 16T core is built and measured as the paper has it, and its miss is listed
       with three attempts. FAMJ_X1 uses a transistor 5-input majority-not in bridge style.
     - ``make study-famjc`` on tree 1a93de2 (report "The capacitive 16T majority adder, drawn
       and measured after extraction"): the paper's form left S at the wrong rail in held states at
       tt, ss, sf and fs; a keeper latched the summing node; PMOS capacitors beside the NMOS ones
       held and switched at tt only (hold_error_pct 2.1 %, 100 % at ss, sf and fs).
     - answered: the miss is measured and listed with three attempts (plan:FAMJ_capacitive_16T)
   * - R17. First sizings were far from matched (schematic, tt, FA28 skew 54 % and FATG skew
       70 %).
     - medium
     - One set of binding rows for every FA cell. Each FA cell records its sizing attempts.
     - the report "FA28_X1 sizing": the first extracted sizing gave skew 45.4 % and spread per edge
       55.1 % at tt, the one built gives 23.7 % and 29.8 %, with each attempt between. The report
       "FATG_X1 sizing": the first extracted sizing gave 35.4 % and 47.7 % at tt, and splitting the
       second module into three strips and two searches (447 runs after extraction, 281 of them
       at both corners) gave 22.6 % and 28.1 % at tt, 22.0 % and 27.5 % at ss. The re-sizings to
       X1 drive record every attempt with its command in the reports "FAMJ_X1 sizing" and "FATG_X1
       sizing", and their runs in study/runs/FAMJ_X1_sizing_runs.md and
       study/runs/FATG_X1_sizing_runs.md
     - answered for FA28_X1 and FATG_X1
   * - R18. The characteriser's window (2 ns + 100 kohm x load) made the three adders take
       57 minutes on 2 cores.
     - low
     - The window ends a set margin after the output's far slew threshold, and a run that ends
       before it fails. Time points per transient are reported and held to a count by a test.
     - ``make lib``, where char/run.py prints the time points per transient, and the test
       test_run_time_points_held_to_a_count, which holds INV_X1 at tt to 14,000 points for its
       50 transients (13,606 measured with a margin of one output slew; the former window took
       129,490). Delays and slews of INV_X1 and INV_X4 did not move, pin capacitance moved by at
       most 0.63 % (report "Characterisation window: time points and the Liberty it gives").
       FA28_X1 takes 294,831 points at tt, where a margin of three slews took 456,467.
     - answered for the first row's cells and FA28_X1
   * - R19. A locked row cannot be given out_of_reach by the project (a second row of the same
       name is refused).
     - low
     - None in the project, because the rows are locked. After three recorded attempts the
       specification's owner is asked to add out_of_reach.
     - the pending list's form, which leaves a locked row's out_of_reach to the specification's
       owner
     - answered, with no project change
   * - R20. The worst-arc stretch bound was taken at a lighter load (11.2 fF) than the bench's
       (14.5 fF).
     - medium
     - The bench's point is fixed (INV_X1 drivers from a 40 ps ramp, four INV_X1 loads), so the
       stretch rows are 159 ps at tt and 251 ps at ss.
     - reports/kit_compare.md (``make kit-compare`` on tree e15acbd, the walk of R26): the
       composition's worst arc in the same bench (INV_X1 drivers and loads) is 274.8 ps at tt and
       434.5 ps at ss, beside the 264.6 and 418.8 ps with the kit's inv_1 that the plan gives.
       FA28_X1's worst arc, 277.8 ps at tt and 449.2 ps at ss, misses the stretch rows
       (plan:FA28_X1:stretch). At X1 drive (``make kit-compare`` on tree 247a521) the worst arcs
       are 246.3 and 397.2 ps (FA28_X1), 358.1 and 567.9 ps (FAMJ_X1) and 344.8 and 557.2 ps
       (FATG_X1), beside the composition's unchanged 274.8 and 434.5 ps.
     - answered for FA28_X1
   * - R21. The capacitive study had no route to sf, fs and mismatch outside the library's run.
     - medium
     - A study configuration of its own (signoff/famjc.toml, with its own corners) serves
       ``signoff extract`` and ``signoff sim``, and its report names each run.
     - ``make study-famjc`` (study/famjc_study.py on signoff/famjc.toml, corners tt, ss, sf and
       fs, and 30 mismatch samples at tt) on tree 1a93de2; ``make test`` runs ``signoff run
       signoff/famjc.toml --only drc,lvs,pex`` on the three study cells.
     - answered on the current tree
   * - R22. spread_pct was undefined for the carry arcs, which toggle CO in four transitions,
       not eight.
     - medium
     - spread_pct is taken over every timed edge that toggles the arc's output. On the walk of
       R26 that is 24 edges for an arc to S and 12 for an arc to CO. The post script's tests
       cover both counts.
     - tests/test_matched.py (test_spread_all_over_twelve_co_edges and
       test_spread_all_over_twenty_four_s_edges) and the FA28_X1 bench in signoff spec
     - answered
   * - R23. The drive bound allowed 1.10 times INV_X1, not 1.35 times, because it was taken from
       the Liberty's slew into a lumped 14.5 fF and not from INV_X1 in the matched bench.
     - high
     - Each FA cell's slowest output slew in the matched bench (out_slew_ps) is held to 98 ps at
       tt and 148 ps at ss, 1.35 times INV_X1's own slew in that bench (rows fa28_drive_tt and
       fa28_drive_ss, and the same for FAMJ_X1 and FATG_X1).
     - tests/test_drive_bound.py runs INV_X1 as the device of the bench form
       (tests/cases/match/INV_X1_drive.sp) on the extracted INV_X1: its slowest slew is 72.7 ps
       at tt and 109.8 ps at ss (the output rising), and 1.35 times each gives the locked 98 and
       148 ps within 1 ps. tests/test_match_bench.py holds FA28_X1's S slew in the bench to the
       Liberty's transition, scaled by INV_X1's own bench-to-Liberty ratio on that edge, within
       10 %. The drive rows in ``signoff run signoff/kubaf.toml`` (``.ci/run`` on a clean clone
       of e15acbd): out_slew_ps 262.5 and 407.6 ps for FA28_X1 (CO rising), 270.5 and 420.1 ps
       for FAMJ_X1 (CO rising), 239.5 and 369.0 ps for FATG_X1 (S rising), at tt and ss. In the
       same bench the kit's composition slews 168.9 ps at tt and 255.3 ps at ss, from xor2_1's S
       (reports/kit_compare.md). FA28_X1 re-sized with CO through three inverters (tree 6350c86):
       88.9 and 136.8 ps (S rising). FAMJ_X1 re-sized with CO through three inverters and
       FATG_X1 with paired inverters of X1 width (tree b3f0173, ``study/sizing.py CELL run`` on
       the cells as built): 82.0 and 124.7 ps (FAMJ_X1, S rising), 94.0 and 145.5 ps (FATG_X1, CO
       rising).
     - answered for FA28_X1, FAMJ_X1 and FATG_X1
   * - R24. TERM_IV's rows passed a termination whose low level sits above INV_X1's trip point,
       and whose output recovers only after 162 ns.
     - high
     - VOUT at the unit current is at most 0.55 V (tt) and 0.49 V (ss) and at least 0.35 V, and
       2 ns after the current stops it is at least 0.70 V (rows term_low_tt, term_low_ss,
       term_headroom and term_recover, locked).
     - the benches term_dc and term_step on the extracted TERM_IV (``make term-report`` on tree
       edca7b7, reports/TERM_IV.md): VOUT at 10 uA is 0.508 V at tt and 0.390 V at ss, and 0.882 and
       0.784 V 2 ns after the current stops; the least margin is 40 mV (term_headroom at ss). A
       diode alone missed by 3 mV at best (study/runs/TERM_IV_sizing_runs.md); the drawn form
       feeds a wide diode (4/0.13 um) through an rhigh resistor, whose drop holds VOUT's move
       between the corners to 118 mV. The fault term_half_resistor (half the resistor) must fail
       term_low_tt.
     - answered on the current tree
   * - R25. IBIAS sinks its current, but CMAJ_X1's NMOS branches need a sourced reference, so
       the eight-state gap was 0.
     - high
     - CMAJ_X1 takes IB in a diode-connected PMOS and mirrors it into its NMOS reference. IBIAS's
       current row is measured into 0.4 V (rows ibias_current and ibias_supply, locked).
     - the benches ibias_dc and cmaj_swing on the extracted cells. IBIAS: ``make ibias-report``
       on tree af0ec3b (reports/IBIAS.md) and signoff's spec check on 5765b7d give 11.50 uA at
       tt and 9.19 uA at ss into 0.4 V (rows ibias_current, 8.5 to 12.5 uA) and 100.6 and
       96.6 %/V (row ibias_supply, at most 150 %/V); tests/test_ibias.py holds the current to
       (VDD - VGS) / R from the rppd's sheet resistance within 15 %.
       CMAJ_X1 (``make current-mode-report`` on tree edca7b7, reports/current_mode.md): the
       eight-state gap is 12.35 uA at tt and 9.32 uA at ss (row cmaj_swing, at least 8 uA), and
       11.73 uA at least over 30 mismatch samples at tt; signoff's logic check passes CMAJ_X1 at
       OUT with IBIAS and TERM_IV as its fixture.
     - answered on the current tree. The stretch row ibias_supply_stretch is missed
       (plan:spec:ibias_supply_stretch)
   * - R26. The matched bench started every transition from the operating point, so charge left
       by the transition before was in no figure.
     - medium
     - The bench walks 73 transitions 3 ns apart, and times the 72 that follow another, in which
       each of the 24 transitions comes after each of its three possible predecessors once (an
       Euler circuit of the transitions' successor graph). benches/gen_match.py writes the three
       decks from the walk in benches/walk.py, and benches/matched.py takes every figure over the
       72 edges, naming the edge and its predecessor for each worst.
     - tests/test_walk.py holds the walk to its definition (73 transitions, the 72 pairs once
       each, every transition three times, one input changing per step) and the committed decks
       to the generator. tests/test_matched.py holds the figures to a hand calculation on the
       log of a walk (tests/cases/match/FA28_X1_walk_tt.txt). Figures before (the bench of 24
       transitions from the operating point, as signoff/pending at a3e0b41 lists them from the
       ``signoff run`` of each cell as built) and after (the walk, ``.ci/run`` on a clean clone of
       e15acbd), tt / ss:

       - FA28_X1: skew 23.7 / 23.0 % before, 24.6 / 23.8 % after. Spread per edge 29.8 / 29.7 %
         before, 32.7 / 32.2 % after. Spread over both edges 45.6 / 45.3 % before, 47.8 / 47.3 %
         after. Worst arc 281.1 / 453.2 ps before, 277.8 / 449.2 ps after.
       - FAMJ_X1: skew 18.1 / 17.9 % before, 17.1 / 16.6 % after. Spread per edge 121.4 / 120.5 %
         before, 133.0 / 132.7 % after. Spread over both edges 115.6 / 114.3 % before,
         125.8 / 125.4 % after. Worst arc 344.3 / 543.0 ps before, 358.2 / 569.7 ps after.
       - FATG_X1: skew 22.6 / 22.0 %, spread per edge 28.1 / 27.5 %, spread over both edges
         48.4 / 47.1 % and worst arc 484.7 / 787.4 ps, before and after alike to the printed
         0.001.

       tests/test_match_bench.py sets the walk's delays beside a hand-written deck of the same
       edges (tests/cases/match/FA28_X1_two_edges.sp, within 0.5 ps) and beside the tt Liberty.
       FA28_X1's A -> S delays after the edge before are 5.7 % (S rising) and 5.3 % (S falling)
       below its Liberty, which starts every arc from the operating point. The 5 % comparison is
       a listed miss of the test (marked xfail with both figures), not a pass. The test still
       fails past 10 %, which a swapped edge (18 % or more here) or a factor of 2 would reach.
     - answered for the bench. FA28_X1 now misses fa28_spread (kubaf:spec:fa28_spread), and
       FAMJ_X1's miss of famj_spread grew (kubaf:spec:famj_spread). The Liberty's arcs do not
       carry the history that the walk shows (the listed miss above).
   * - Case 1. The locked specification held no spec row, so signoff's spec check was N/A and a
       run could pass an FA cell with any skew.
     - high
     - The locked specification holds the matched-delay rows of FA28_X1, FAMJ_X1 and FATG_X1
       (binding and stretch), famj_hold, fatg_level and three area goals.
     - signoff's spec and goals checks in ``signoff run signoff/kubaf.toml``
     - answered on the current tree. Each row whose cell or bench is not built stands as
       kubaf:spec:ROW or kubaf:goals:\*. CMAJ_X1's swing row is not locked yet
       (plan:spec:cmaj_swing).
   * - Case 2. A current step from 000 to 111 passes AND and OR detectors as well as majority.
     - high
     - CMAJ_X1's swing row is the eight-state gap at tt and ss, bound at a stated share of the
       unit current well above zero. The 000-to-111 step is reported and gates nothing.
     - the study deck study/benches/cmaj_threshold.sp at tt and ss, then the swing row on the
       bench cmaj_swing, which takes all eight input states (reports/current_mode.md, tree
       edca7b7). tests/test_cmaj_swing.py holds the gap to the least true and the greatest false
       current in either order on stub cells, and to 0 for an AND detector.
     - answered on the current tree
   * - Case 3. FATG_X1's A arcs depended on the driver of the steady pin B, which NLDM cannot
       show.
     - high
     - No input pin reaches a source or drain. Inner inverters give A_b, B_b and CI_b, and the
       XNOR module takes only A_b and B_b.
     - the study deck study/benches/fatg_xnor_driver.sp at tt and ss, then benches/fatg_side_driver.sp
       on the extracted FATG_X1 (tests/test_side_driver.py, at tt and ss, within 2 %): B held by
       an INV_X1 moved no A arc by more than 0.013 %, and 5 kohm by 0.048 % (tt) and 0.029 % (ss).
       The same bench on the plan's first form (pin B on a source, tests/cases/side) moved them
       by 25.2 % and 99.6 % at tt, and the test holds that above 2 %. Its delays with B held by an
       INV_X1 agree with the matched-delay bench's within 2 %. These figures are of the cell
       before the X1 re-sizing. The test runs on the cell as built, whose B no longer drives the
       mux, and still holds it within 2 %.
     - answered for FATG_X1
   * - Case 4. The capacitive FAMJ form could replace the bridge form on nominal corners,
       although its 12 to 27 mV margin is smaller than the detector's mismatch and skewed-corner
       shifts.
     - high
     - The bridge form stays FAMJ_X1. The capacitive form may replace it only if its hold and
       transition benches pass at tt, ss, sf, fs and under mismatch at a stated yield.
     - the study deck study/benches/famj_detector_trip.sp at tt, ss, sf, fs and under mismatch,
       then ``make study-famjc`` on tree 1a93de2: the best capacitive form (PMOS capacitors beside
       the NMOS ones) held 29 of 30 mismatch samples at tt (one 1.0 mV on the wrong side) and
       failed at ss, sf and fs.
     - answered: the bridge form stays FAMJ_X1 (plan:FAMJ_X1:capacitive_needs_mismatch_and_skew
       records the failed condition)
   * - D1. The documents named no corner for their claims, and only this table said that the
       Liberty carries no history.
     - medium
     - The README states both, and reports/current_mode.md the corners of CMAJ_X1's reading.
     - none, documents only
     - answered
