# Runs

This file records the runs that made the committed libraries and the figures quoted in the project's documents. Every run was made on the `chip` machine (Intel Xeon at 2.0 GHz, 8 cores, 24 GiB) with ngspice 45, the kit's `asap7sc7p5t_28_R.sp` and the model cards `7nm_TT.pm`, `7nm_SS.pm` and `7nm_FF.pm`.

## Runs

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| A | `make WORKERS=6` under `taskset -c 2-7` | the tree committed as 0ddf1e3 | 6 | not recorded | DFFHQNx1 233 s, DFFLQNx2 454 s (ngspice) |
| B | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | commit 0ddf1e3 | 2 | 6 min 44 s, of which `make check` 343 s | 668 s user; the sample's ngspice runs DFFHQNx1 182 s, DFFLQNx2 386 s |
| C | `python -m ocf memory` under `taskset -c 7` | commit 0ddf1e3 | 1 | | 190 s |
| D | `make characterise CORNERS=<corner> WORKERS=6` under `taskset -c 2-7`, one corner after the other, from an empty cache | the tree committed as 98d21e3 (see below) | 6 | per corner in the table below | per corner in the table below |
| E | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | commit 98d21e3 | 2 | 15 min 59 s, nearly all of it `make check` (959 s) | per step in the table below |

| H | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | commit 323882b | 2 | 36 min 25 s, all of it `make check` (2185 s) apart from the tool checks | per step in the table below |
| G | `make characterise WORKERS=7` | the tree of this change (constraints, push-out rule with the fixes of review V1 to V3) | 7 | 54 min, with other work on the machine | 26,387 s of ngspice CPU in the ten units (per unit below), of which 16,370 s constraints |
| F | one constraint row job per point below, from `/tmp` scripts that call `constraints.row_deck` and `pool.run`, once with the largest time step at 1 ps and once at 2 ps | the constraint code of this change | 1 per run | | per point below |

Run D made every ngspice result of the ten committed units. Its runs used the deck templates, measuring modules (`raw.py`, `measure.py`, `pool.py`, `timing.py`) and kit files of commit 98d21e3, while the writer and the command line were still being finished. `make` at 98d21e3 then took every result from run D's cache (38 s, no ngspice run) and wrote the committed `lib/<corner>/<cell>.lib` and `.inputs.json` files. The cache key covers the deck text and the measuring modules, so a cache hit shows that the decks and measurements were those of the commit, and the manifests, compared in run E, show that the decks still are. The two typical-corner files differ from run A's only in the library name and the temperature flag; every table value and capacitance is unchanged.

### Run D per corner

| corner | wall time | CPU time (user, all processes) | ngspice CPU, DFFHQNx1 | ngspice CPU, DFFLQNx2 |
|---|---|---|---|---|
| `ss_0p63v_m40c` | 524 s | 2674 s | 1030 s | 1646 s |
| `tt_0p50v_25c` | 671 s | 3042 s | 1203 s | 1842 s |
| `ss_0p63v_125c` | 439 s | 2363 s | 717 s | 1647 s |
| `ff_0p77v_125c` | 147 s | 757 s | 213 s | 535 s |
| `tt_0p70v_25c` | 148 s | 755 s | 227 s | 520 s |

The timing part of both flops at all five corners took 32 minutes of wall time and 2.6 CPU hours on 6 cores. The product corners at the slow process and the low supply cost three to four times the typical corner, because their settle windows are 2.7 times longer and each step is slower.

### Slowest points (run D)

`python -m ocf summary` names, for each unit, the point with the longest clock-to-output delay and the point that used the largest part of its settle window. Every point settled inside its window at every corner, so no point is an error.

| corner | cell | longest clock-to-output | most of its settle window used |
|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | 288.8 ps at slew 320 ps, load 46.08 fF | 710 of 851 ps (83%) at slew 5 ps, load 46.08 fF |
| `tt_0p70v_25c` | DFFLQNx2 | 316.2 ps at slew 320 ps, load 92.16 fF | 354 of 640 ps (55%) at slew 320 ps, load 2.88 fF |
| `ss_0p63v_m40c` | DFFHQNx1 | 420.3 ps at slew 320 ps, load 46.08 fF | 1218 of 2719 ps (45%) at slew 320 ps, load 46.08 fF |
| `ss_0p63v_m40c` | DFFLQNx2 | 453.3 ps at slew 320 ps, load 92.16 fF | 414 of 1004 ps (41%) at slew 320 ps, load 1.44 fF |
| `ss_0p63v_125c` | DFFHQNx1 | 453.9 ps at slew 320 ps, load 46.08 fF | 1448 of 2719 ps (53%) at slew 320 ps, load 46.08 fF |
| `ss_0p63v_125c` | DFFLQNx2 | 478.1 ps at slew 320 ps, load 92.16 fF | 398 of 1004 ps (40%) at slew 320 ps, load 1.44 fF |
| `ff_0p77v_125c` | DFFHQNx1 | 212.4 ps at slew 320 ps, load 46.08 fF | 598 of 895 ps (67%) at slew 40 ps, load 46.08 fF |
| `ff_0p77v_125c` | DFFLQNx2 | 234.5 ps at slew 320 ps, load 92.16 fF | 306 of 620 ps (49%) at slew 320 ps, load 1.44 fF |
| `tt_0p50v_25c` | DFFHQNx1 | 607.4 ps at slew 320 ps, load 46.08 fF | 1640 of 2719 ps (60%) at slew 320 ps, load 46.08 fF |
| `tt_0p50v_25c` | DFFLQNx2 | 644.6 ps at slew 320 ps, load 92.16 fF | 504 of 1004 ps (50%) at slew 320 ps, load 1.44 fF |

### Run G per unit

Run G made every constraint table of the ten committed units from an empty cache. Its clock-to-output and capacitance decks were served from the cache of two earlier runs of the same session made with the same deck templates and measuring modules as commit d427c22 (the cache key covers both), so those tables are unchanged, and `git diff` of `lib/` shows only the constraint groups and their template. The CPU time of a unit counts every ngspice run behind it, cached or not.

| corner | cell | ngspice CPU, whole unit | constraint tables | runs per constraint point |
|---|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | 1064 s | 785 s | 10.59 |
| `tt_0p70v_25c` | DFFLQNx2 | 1309 s | 677 s | 10.64 |
| `ss_0p63v_m40c` | DFFHQNx1 | 5019 s | 3852 s | 11.39 |
| `ss_0p63v_m40c` | DFFLQNx2 | 3599 s | 1860 s | 11.41 |
| `ss_0p63v_125c` | DFFHQNx1 | 2964 s | 2139 s | 11.08 |
| `ss_0p63v_125c` | DFFLQNx2 | 2967 s | 1364 s | 11.14 |
| `ff_0p77v_125c` | DFFHQNx1 | 942 s | 702 s | 10.25 |
| `ff_0p77v_125c` | DFFLQNx2 | 1201 s | 596 s | 10.38 |
| `tt_0p50v_25c` | DFFHQNx1 | 3823 s | 2805 s | 11.55 |
| `tt_0p50v_25c` | DFFLQNx2 | 3499 s | 1590 s | 11.59 |

A constraint point takes 10 to 12 runs: its reference, the start and one or two bracket steps, four to six halvings and the two probes, against the 8 of the architecture's budget. Its 64 points cost a unit 10 to 13 CPU minutes at the typical and fast corners and 23 to 64 at the slow and low-supply corners. No point missed: every bracket closed, every bisection reached 0.5 ps, no point was non-monotonic, and setup plus hold is non-negative at every grid point of every unit.

### Largest time step of the constraint decks (run F)

| point | 1 ps step | 2 ps step |
|---|---|---|
| DFFHQNx1 `tt_0p70v_25c`, setup of the rising data edge, data and clock slew 20 ps | 9.6875 ps, reference 52.6938 ps, 10 runs, 15.5 s CPU | 9.6875 ps, reference 52.6945 ps, 10 runs, 5.3 s CPU |
| DFFHQNx1 `tt_0p70v_25c`, hold of the falling data edge, data slew 80 ps, clock slew 320 ps | 48.75 ps, reference 97.9432 ps, 14 runs, 40.6 s CPU | 48.75 ps, reference 97.9475 ps, 14 runs, 24.6 s CPU |
| DFFLQNx2 `ss_0p63v_m40c`, setup of the falling data edge, data and clock slew 20 ps | 14.5748 ps, reference 88.8097 ps, 11 runs, 57.0 s CPU | 14.5748 ps, reference 88.7927 ps, 11 runs, 19.4 s CPU |
| DFFLQNx2 `tt_0p50v_25c`, hold of the rising data edge, data slew 5 ps, clock slew 80 ps | 57.8812 ps, reference 156.0724 ps, 13 runs, 51.3 s CPU | 57.8812 ps, reference 156.0716 ps, 13 runs, 26.9 s CPU |

Each pair wrote the same value, with every trial judged alike, and the references differ by at most 0.02 ps (0.02%). The constraint decks therefore run at 2 ps, which costs a third to two thirds of the CPU time of the 1 ps decks.

## CI on 2 cores (run H)

Each step of `make check` prints its own time. The lines follow the CI budget table of the architecture, as far as its parts exist.

| CI line | what ran | wall time | CPU time (user) |
|---|---|---|---|
| install | the venv from PyPI (`make venv`) | 36 s | 33 s |
| unit tests | `pytest`, 294 tests, with the ngspice cross-checks, the spot and tightness test at `ff_0p77v_125c`, the stand-in at `ss_0p63v_m40c` and the wrong-edge patch of the push-out check | 258 s | 241 s |
| sample, DFFHQNx1 at the reference corner, whole (timing, capacitance, constraints) | from an empty cache | 594 s | 1111 s |
| sample, DFFLQNx2 at the reference corner, whole | from an empty cache | 744 s | 1376 s |
| spot points, tightness and input manifests, 10 units | `python -m ocf stale` | 323 s | 552 s |
| push-out checks, 2 sample units, 8 tables | `python -m ocf pushout` | 22 s | 38 s |
| `signoff run`, 10 cell-corners and one planted fault (46 s of it) | `signoff run signoff/ocf.toml` | 197 s | 349 s |
| whole `make check` | | 2185 s | |

At 36 minutes CI is under the 45 minutes at which DFFLQNx2 would leave the sample, so both flops stay in it. Critical charge, playback, the timed paths and the Yosys counters are not built, so their lines are not measured, and the architecture's estimate for critical charge in the sample (about 25 more minutes of wall time) would take CI past 45 minutes as it stands. Run H's sample rebuilt both typical-corner files byte for byte equal to the committed ones, and the misses of the sample equal the committed rows.

## CI on 2 cores (run E)

Each step of `make check` prints its own time. The lines follow the CI budget table of the architecture, as far as its parts exist.

| CI line | what ran | wall time | CPU time (user) |
|---|---|---|---|
| install | the venv from PyPI (`make venv`) | 32 s | 29 s |
| unit tests | `pytest`, 204 tests, with the ngspice cross-checks, the spot test at `ff_0p77v_125c` and the stand-in at `ss_0p63v_m40c` | 131 s | 121 s |
| sample, DFFHQNx1 at the reference corner | timing and capacitance from an empty cache (ngspice 249 s) | 145 s | 252 s |
| sample, DFFLQNx2 at the reference corner | timing and capacitance from an empty cache (ngspice 600 s) | 343 s | 602 s |
| spot points and input manifests, 10 units | `python -m ocf stale` | 182 s | 317 s |
| input manifests alone, 10 units | `python -m ocf stale --no-spot`, run again in run E's clone on the same 2 cores | 26 s | 22 s |
| `signoff run`, 10 cell-corners | `signoff run signoff/ocf.toml` | 114 s | 215 s |
| whole `make check` | | 959 s | |

Constraints and critical charge are not in the sample yet, and playback, timed paths and the Yosys counters are not built, so their lines are not measured. At 16 minutes CI is well under the 45 minutes at which DFFLQNx2 would leave the sample.

## Figures

| figure | value | bound | run |
|---|---|---|---|
| signoff's worst delay error against ngspice, all corners | -0.97% (-1.54 ps), DFFLQNx2 CLK to QN rising at `ss_0p63v_125c`, between grid points | 5% or 2 ps | E, and the same in H |
| signoff's worst slew error against ngspice, all corners | -1.52% (-0.80 ps), DFFHQNx1 QN falling at `ss_0p63v_125c`, between grid points | 5% or 2 ps | E, and the same in H |
| worst delay and slew error at `tt_0p70v_25c` | -0.60% (-0.52 ps), DFFLQNx2 rising; -1.31% (-0.49 ps), DFFLQNx2 rising; both between grid points | 5% or 2 ps | E, and the same in H |
| worst delay and slew error at `ss_0p63v_m40c` (DFFHQNx1 only) | -0.20% (-0.25 ps), falling; +0.16% (+0.16 ps), falling; both between grid points | 5% or 2 ps | E, and the same in H |
| worst delay and slew error at `ss_0p63v_125c` | -0.97% (-1.54 ps), DFFLQNx2 rising; -1.52% (-0.80 ps), DFFHQNx1 falling; both between grid points | 5% or 2 ps | E, and the same in H |
| worst delay and slew error at `ff_0p77v_125c` | -0.89% (-0.64 ps), DFFHQNx1 falling; -1.08% (-0.28 ps), DFFHQNx1 falling; both between grid points | 5% or 2 ps | E, and the same in H |
| worst delay and slew error at `tt_0p50v_25c` | -0.59% (-1.56 ps), DFFLQNx2 falling; -1.22% (-0.93 ps), DFFLQNx2 falling; both between grid points | 5% or 2 ps | E, and the same in H |
| kit median at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_plain_pct`) | 3.80% | 25% | E, and the same in H |
| kit median of constraints at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_constraints_pct`) | 15.56% | none, signoff reports it without judging it | H |
| signoff's setup and hold items, one grid point per table | 36 of 36 pass: the cell works just past each written value and is disturbed about 30% short of it (DFFLQNx2 at `ss_0p63v_m40c` is not simulated, see below) | | H |
| push-out check, 8 tables of the sample units at data slew 20 ps and clock slew 80 ps | every table within its bound at the written value (closest: DFFLQNx2 setup of the falling edge, 87.52 ps against 87.95 ps) and outside it or not captured 1 ps short | 1.1 times the delay table | H |
| planted fault, DFFLQNx2 written as a rising-edge flop | caught by signoff's logic item of DFFLQNx2 at `tt_0p70v_25c` (54 of 153 steps differ) | | H |
| CI wall time on 2 cores | 36 min 25 s | 60 min | H |
| peak memory of one 49-point clock-to-output deck (DFFHQNx1, every slew and load of the index) | 76 MB | | C |
| `signoff run`, whole | SIGNOFF OPEN. liberty (50 items), reference, rebuilt and faults pass, logic passes 9 of 10 items and arcs 126 of 127, and the two open items are DFFLQNx2 at `ss_0p63v_m40c` (see below). The lock check is N/A in a clone, which has no `../shared` | | H |

Run E's sample rebuilt both typical-corner files byte for byte equal to the committed ones (`[[rebuilt]]` passed, and `cmp` found no difference), and the spot points of all ten units passed at 1%.

The worst errors are read from `build/signoff/ocf/report.json` with `python -m ocf report --corner ...`, which takes the largest difference between a table value and signoff's ngspice value for each kind of item. At `ss_0p63v_m40c` they cover DFFHQNx1 only, because signoff's benches could not simulate DFFLQNx2 there (see below).

## DFFLQNx2 at `ss_0p63v_m40c`

signoff's benches start each run from an operating point. At `ss_0p63v_m40c` that operating point does not converge for either flop (gmin and source stepping fail and every node is NaN), while every other corner converges. With `start` in `signoff/ocf.toml` giving the power-up state, DFFHQNx1 converges and passes logic and arcs there, but DFFLQNx2 still does not, with the power-up state on its master node or on all four of its latch nodes, and with `rshunt`, `cshunt`, `gmin` or `gminsteps` tried on a copy of signoff's deck. The same deck converges with the SS card at 25 C and 125 C and with the TT card at -40 C. The project's own decks start from `uic` and need no operating point.

The items stand in `signoff/pending` as `tool:` rows, and `tests/test_standin.py` stands in for them in CI: a `uic` run of DFFLQNx2 at `ss_0p63v_m40c`, measured by ngspice `.measure`, checks that QN takes the value written on the falling edge and holds it over the rising edge, and that the committed tables agree within 5% or 2 ps at a grid point (clock slew 40 ps, 5.76 fF) and between grid points (60 ps, 8 fF). The test ran in runs E and H. Run again with `-s` in run E's clone to print its figures, its largest difference was -0.49% (cell_fall between grid points, 145.49 ps in the table against 146.21 ps), and at the grid point every value agreed within 0.01 ps.

DFFLQNx2's setup and hold at that corner are held by the tightness check of `python -m ocf stale` alone, which passed for all four tables in run H (each passes at its written value at data slew 20 ps and clock slew 80 ps and fails 1 ps short).

## Grid points

No grid point was added. Every item of signoff's arcs check between grid points passed at every corner where signoff could simulate (worst 1.52% in run E), so the 7x7 index of the kit is kept.

## Not measured yet

The other four cells are listed in `signoff/pending`, and so are critical charge, the window profiles, the timed paths and the Yosys counters, whose lines of the CI budget are therefore not measured.
