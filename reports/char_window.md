# Characterisation window: time points and the Liberty it gives

Each characterisation transient now ends a set margin after every output it toggles has passed its
far slew threshold (char/char.toml, `[sim]`): the run halts on that crossing (ngspice `stop when`),
then goes on for 3 times the slowest output slew (20-80 %) plus 20 ps, and never less than to the
input ramp's end plus that margin. A run still short of the far threshold at its limit (the ramp's
end + 2 ns + 100 kohm x load, the former fixed window) fails, and so does a run whose output ends
short of that threshold. The step ceiling is unchanged: min(ramp / 20, 5 ps).

## Time points per 50 transients (one input, both edges, 5 x 5 grid)

| cell | corner | former window: points | most in one transient | window to the margin: points | most in one transient |
|---|---|---|---|---|---|
| INV_X1 | tt | 129,490 | 16,954 | 19,552 | 2,338 |
| INV_X1 | ss | 129,490 | 16,954 | 26,316 | 3,528 |
| INV_X4 | tt | 129,490 | 16,954 | 11,610 | 743 |
| INV_X4 | ss | 129,490 | 16,954 | 13,523 | 1,059 |
| BUF_X2 | tt | 129,490 | 16,954 | 14,473 | 1,327 |
| BUF_X2 | ss | 129,490 | 16,954 | 18,669 | 1,967 |

BUF_X2 here is the cell before its re-sizing (two stages of INV_X1 and twice INV_X1 size). The former
window's count is the same for every cell, because the step ceiling, not the circuit, sets the step
over a window of fixed length.

Runs, on the 8-core development machine on 2026-12-20:
- Former window: the arc decks that char/run.py wrote before this change (build/char/CORNER/CELL/A/deck.sp),
  re-run unchanged but for a `length(time)` printed after each transient, six ngspice processes at a
  time (/tmp/kubaf/oldpts/CORNER/CELL). Wall time per deck: INV_X1 7.2 s (tt) and 8.4 s (ss), INV_X4
  15.2 and 16.4 s, BUF_X2 15.7 and 14.4 s.
- Window to the margin: `make -j2 CHAR_WORKERS=4 lib`; char/run.py prints the counts. The same decks took
  2.3 to 4.0 s of runs per cell and corner. The test `test_run_time_points_held_to_a_count` holds
  INV_X1 at tt to at most 20,000 points and 2,400 in one transient.

## What moved in the Liberty

The points before the halt are the same points as in the former window, so every delay and output
slew of INV_X1, INV_X4 and BUF_X2 at tt and ss is unchanged to the last printed digit. Only the
figures integrated over the whole window moved (build/char JSON before and after, compared point by
point):

| cell | corner | pin capacitance, largest change | internal energy, largest change |
|---|---|---|---|
| INV_X1 | tt | 0.014 % | 0.046 % |
| INV_X1 | ss | 0.007 % | 0.050 % |
| INV_X4 | tt | 0.018 % | 0.037 % |
| INV_X4 | ss | 0.014 % | 0.060 % |
| BUF_X2 | tt | 0.057 % | 0.094 % |
| BUF_X2 | ss | 0.061 % | 0.099 % |

`signoff run signoff/kubaf.toml --only rebuilt,liberty,arcs` on the rebuilt Liberty against the one
committed before passed rebuilt (19 of 19), liberty (79 of 79) and arcs (90 of 90). The Liberty is
committed again with the new header text and the re-sized BUF_X2.
