# Runs

This file records the runs that made the committed libraries and the figures quoted in the project's documents. Every run was made on the `chip` machine (Intel Xeon at 2.0 GHz, 8 cores, 24 GiB) with ngspice 45, the kit's `asap7sc7p5t_28_R.sp` and the typical card `7nm_TT.pm`.

## Runs

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| A | `make WORKERS=6` under `taskset -c 2-7` | the tree committed as 0ddf1e3 | 6 | not recorded | DFFHQNx1 233 s, DFFLQNx2 454 s (ngspice) |
| B | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | commit 0ddf1e3 | 2 | 6 min 44 s, of which `make check` 343 s | 668 s user; the sample's ngspice runs DFFHQNx1 182 s, DFFLQNx2 386 s |
| C | `python -m ocf memory` under `taskset -c 7` | commit 0ddf1e3 | 1 | | 190 s |

Run A wrote `lib/tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.lib` and `lib/tt_0p70v_25c/DFFLQNx2_ASAP7_75t_R.lib`. Run B rebuilt both from an empty cache, and the rebuilt files are byte for byte equal to the committed ones (`[[rebuilt]]` passed, and `cmp` found no difference).

## Figures

| figure | value | bound | run |
|---|---|---|---|
| signoff's worst delay error against ngspice | -0.60% (-0.51 ps), DFFLQNx2 CLK to QN rising, between grid points (clock slew 60 ps, load 4.32 fF) | 5% or 2 ps | B |
| signoff's worst slew error against ngspice | -1.31% (-0.49 ps), DFFLQNx2 QN rising, between grid points (clock slew 60 ps, load 4.32 fF) | 5% or 2 ps | B |
| kit median at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_plain_pct`) | 3.80%, over 392 delay and slew entries | 25% | B |
| CI wall time on 2 cores | 6 min 44 s | 60 min | B |
| peak memory of one 49-point clock-to-output deck (DFFHQNx1, every slew and load of the index) | 76 MB | | C |
| `signoff run`, whole | SIGNOFF OPEN; liberty, logic, arcs, reference and rebuilt pass for both cells, and the four product corners without a library are the open items | | B |

The worst errors are read from `build/signoff/ocf/report.json` with `python -m ocf report`, which takes the largest difference between a table value and signoff's ngspice value for each kind of item.

## Grid points

No grid point was added. Every item of signoff's arcs check between grid points passed at `tt_0p70v_25c` (worst 1.31% in run B), so the 7x7 index of the kit is kept.

## Not measured yet

Constraint tables are not built, so the kit median of constraints (`kit_median_error_tt_0p70v_25c_constraints_pct`) and the CPU time of constraints are not recorded. The product corners and the other four cells are listed in `signoff/pending`.
