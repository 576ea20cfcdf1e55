# Characterisation window: time points and the Liberty it gives

Each characterisation transient ends a set margin after every output it toggles has passed its far
slew threshold (char/char.toml, `[sim]`). The run halts on that crossing (ngspice `stop when`), then
goes on for the slowest output slew (20-80 %) plus 20 ps, and never ends before the input ramp's
end plus that margin. A run still short of the far threshold at its limit (the ramp's end + 2 ns +
100 kohm x load, the former fixed window) fails, and so does a run whose output ends short of that
threshold. The step ceiling is unchanged: min(ramp / 20, 5 ps). The energy that a rising output's
load drew is taken as C x VDD x the level the output reached, so a margin that ends before the
output settles does not bias the internal energy.

## Time points per characterisation of one cell at one corner

| cell | corner | transients | former window | margin 3 slews | margin 1 slew (as built) |
|---|---|---|---|---|---|
| INV_X1 | tt | 50 | 129,490 | 19,552 | 13,606 (at most 1,325 in one) |
| INV_X1 | ss | 50 | 129,490 | 26,316 | 17,211 (at most 1,960) |
| INV_X4 | tt | 50 | 129,490 | 11,610 | 9,455 (at most 479) |
| INV_X4 | ss | 50 | 129,490 | 13,523 | 10,451 (at most 648) |
| BUF_X2 | tt | 50 | | | 12,304 (at most 1,001) |
| BUF_X2 | ss | 50 | | | 15,339 (at most 1,460) |
| FA28_X1 | tt | 600 | | 456,467 | 294,831 (at most 4,967) |
| FA28_X1 | ss | 600 | | 688,442 | 427,372 (at most 7,863) |

The former window's count is the same for every cell, because the step ceiling, not the circuit,
sets the step over a window of fixed length. The FA28_X1 rows are its sizing as built (a CO
inverter of 0.30/0.30 um, whose output slew into 0.12 pF sets the long windows). FA28_X1 took 291
to 309 s of runs at tt and 345 to 377 s at ss (13 ngspice runs each, 600 transients; two runs of
`make char lib` from a clean clone on the 8-core development machine, 685 core-seconds for the
whole library).

A third form was tried on FA28_X1 at tt and not kept: the input ramp drawn as 20 pwl pieces (ngspice
steps on each corner) with a 2 ps ceiling over the whole run. It gave 416,915 points, more than the
margin of one slew alone, and moved INV_X4's sharpest output slews by 2.5 %.

Runs, on the 8-core development machine on 2026-12-20:
- Former window: the arc decks that char/run.py wrote before commit 62a9be8 changed the window,
  re-run with only a `length(time)` line added after each transient. Those edited decks and their
  runs were not kept, so this column cannot be remade by a committed command.
- Margin of 3 slews: `make -j2 CHAR_WORKERS=4 lib` with that setting, before BUF_X2's re-sizing.
- Margin of 1 slew: `make -j2 CHAR_WORKERS=4 char`; char/run.py prints the counts. The test
  `test_run_time_points_held_to_a_count` holds INV_X1 at tt to at most 14,000 points and 1,400 in
  one transient.

## What moved in the Liberty

The points before the halt are the same points as in the former window, so every delay and output
slew of INV_X1 and INV_X4 at tt and ss is unchanged to the last printed digit. Only the figures
integrated over the whole window moved (build/char JSON of the former window against the margin of
one slew, compared point by point): pin capacitance by at most 0.63 % (INV_X1 at tt), internal
energy by at most 9.9 % of values below 0.1 fJ (INV_X1 at ss, where the value is a small negative
number) and 1.8 % elsewhere. With the margin of 3 slews, `signoff run signoff/kubaf.toml --only
rebuilt,liberty,arcs` passed against the Liberty committed before. The Liberty is committed again
with the margin of one slew; signoff's arcs check compares it with its own simulation.
