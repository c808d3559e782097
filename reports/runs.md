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
| F | one constraint row job per point below, from `/tmp` scripts that call `constraints.row_deck` and `pool.run`, once with the largest time step at 1 ps and once at 2 ps | the constraint code of commit 323882b | 1 per run | | per point below |
| G | `make characterise WORKERS=7` | the tree of the constraints part (commit 323882b), with the fixes of review V1 to V3 | 7 | 54 min, with other work on the machine | 26,387 s of ngspice CPU in the ten units (per unit below), of which 16,370 s constraints |
| H | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | commit 323882b | 2 | 36 min 25 s, all of it `make check` (2185 s) apart from the tool checks | per step in the table below |
| I | `make characterise WORKERS=5` under `taskset -c 3-7`, from an empty cache, with two study jobs on the other cores | this change with `trtol` 1 in the clock-to-output deck as well | 5 | 23 min 12 s | 6445 s of ngspice CPU in the ten units, of which 5530 s constraints; its libraries were not kept |
| J | `make characterise WORKERS=5` under `taskset -c 3-7`, from an empty cache, with study jobs on the other three cores | this change as committed | 5 | 26 min 1 s | 7183 s of ngspice CPU in the ten units (per unit below), of which 6054 s constraints |
| K | `python scripts/deck_study.py <study>` (the studies below), most of them beside run J or each other | this change as committed | 2 to 4 per study | per study below | per study below |
| L | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1`, with study jobs on cores 2 to 7 for part of it | commit cabceb1 | 2 | 28 min 37 s, all of it `make check` (1717 s) apart from the tool checks | per step in the table below |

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

The constraint decks of runs G and H ran at this 2 ps step. Run J replaced it with ngspice's step control (see "Deck speed" below).

| point | 1 ps step | 2 ps step |
|---|---|---|
| DFFHQNx1 `tt_0p70v_25c`, setup of the rising data edge, data and clock slew 20 ps | 9.6875 ps, reference 52.6938 ps, 10 runs, 15.5 s CPU | 9.6875 ps, reference 52.6945 ps, 10 runs, 5.3 s CPU |
| DFFHQNx1 `tt_0p70v_25c`, hold of the falling data edge, data slew 80 ps, clock slew 320 ps | 48.75 ps, reference 97.9432 ps, 14 runs, 40.6 s CPU | 48.75 ps, reference 97.9475 ps, 14 runs, 24.6 s CPU |
| DFFLQNx2 `ss_0p63v_m40c`, setup of the falling data edge, data and clock slew 20 ps | 14.5748 ps, reference 88.8097 ps, 11 runs, 57.0 s CPU | 14.5748 ps, reference 88.7927 ps, 11 runs, 19.4 s CPU |
| DFFLQNx2 `tt_0p50v_25c`, hold of the rising data edge, data slew 5 ps, clock slew 80 ps | 57.8812 ps, reference 156.0724 ps, 13 runs, 51.3 s CPU | 57.8812 ps, reference 156.0716 ps, 13 runs, 26.9 s CPU |

Each pair wrote the same value, with every trial judged alike, and the references differ by at most 0.02 ps (0.02%). The constraint decks therefore run at 2 ps, which costs a third to two thirds of the CPU time of the 1 ps decks.

## Deck speed (runs I, J and K)

The clock-to-output and constraint decks now leave the time step to ngspice's truncation-error control (`chgtol` 1e-18 C, a largest step of 20 ps, `trtol` 0.5 in the clock-to-output deck and 1 in the constraint deck) and read the output's crossings on a cubic through the four samples around each crossing (see "Time step" in the README). Run J regenerated all ten units with these decks, and `python -m ocf compare --reference <lib/ of commit 359b826>` compared every table with the tables made at the fixed 1 ps step (clock-to-output) and 2 ps step (constraints) of runs D and G.

### Largest table difference against the fixed-step tables (run J)

| corner | cell | delay | slew | setup and hold |
|---|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | +0.054 % (cell_rise at (5, 0.72)) | -0.189 % (fall_transition at (80, 0.72)) | -0.312 ps (hold_rising fall_constraint at (5, 20)) |
| `tt_0p70v_25c` | DFFLQNx2 | +0.052 % (cell_rise at (5, 1.44)) | +0.174 % (fall_transition at (160, 11.52)) | -0.312 ps (hold_falling fall_constraint at (5, 20)) |
| `ss_0p63v_m40c` | DFFHQNx1 | +0.076 % (cell_rise at (5, 0.72)) | +0.163 % (fall_transition at (10, 5.76)) | +0.429 ps (hold_rising rise_constraint at (80, 20)) |
| `ss_0p63v_m40c` | DFFLQNx2 | +0.069 % (cell_rise at (5, 1.44)) | +0.236 % (fall_transition at (320, 11.52)) | +0.429 ps (setup_falling rise_constraint at (5, 320)) |
| `ss_0p63v_125c` | DFFHQNx1 | +0.047 % (cell_rise at (5, 0.72)) | +0.140 % (fall_transition at (40, 5.76)) | -0.429 ps (hold_rising fall_constraint at (5, 320)) |
| `ss_0p63v_125c` | DFFLQNx2 | +0.037 % (cell_fall at (5, 23.04)) | +0.164 % (fall_transition at (320, 11.52)) | -0.429 ps (hold_falling rise_constraint at (5, 320)) |
| `ff_0p77v_125c` | DFFHQNx1 | -0.046 % (cell_fall at (160, 0.72)) | -0.339 % (rise_transition at (20, 0.72)) | +0.312 ps (hold_rising fall_constraint at (80, 5)) |
| `ff_0p77v_125c` | DFFLQNx2 | -0.058 % (cell_rise at (320, 1.44)) | -0.218 % (fall_transition at (20, 1.44)) | -0.312 ps (hold_falling fall_constraint at (5, 20)) |
| `tt_0p50v_25c` | DFFHQNx1 | +0.061 % (cell_rise at (5, 0.72)) | +0.216 % (fall_transition at (5, 5.76)) | +0.429 ps (hold_rising rise_constraint at (320, 20)) |
| `tt_0p50v_25c` | DFFLQNx2 | +0.054 % (cell_rise at (5, 1.44)) | +0.257 % (fall_transition at (320, 11.52)) | -0.429 ps (hold_falling rise_constraint at (5, 320)) |

No point missed and no deck failed, and `signoff/pending` is unchanged. Every constraint moved by at most one final bracket of its bisection (0.31 ps at the typical and fast corners, 0.43 ps where the step is scaled by 2.74), because the bracket's trial offsets are the same and a threshold that moves across one of them moves the passing end by a whole final bracket.

### CPU time per unit (runs G and J)

Both runs shared the machine with other work (run G, as its record says, and run J with the study's jobs on the other three cores), which lengthens a run's CPU time by up to about half (run I, with two study jobs beside it, spent 404 s on the constraint tables of DFFHQNx1 at `tt_0p70v_25c` against run J's 637 s with the same decks). The study below compares the settings with each other under like loads. The clock-to-output CPU time of run G is its whole unit less its constraint tables and less the capacitance decks, which are unchanged and cost the same in both runs.

| corner | cell | clock-to-output CPU per point, run G / run J (s) | constraint CPU per trial, run G / run J (s) | whole unit, run G / run J (s) |
|---|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | 5.47 / 1.80 (3.0x) | 1.16 / 0.94 (1.2x) | 1,064 / 736 |
| `tt_0p70v_25c` | DFFLQNx2 | 12.68 / 1.99 (6.4x) | 0.99 / 1.01 (1.0x) | 1,309 / 798 |
| `ss_0p63v_m40c` | DFFHQNx1 | 23.13 / 2.51 (9.2x) | 5.28 / 0.89 (5.9x) | 5,019 / 805 |
| `ss_0p63v_m40c` | DFFLQNx2 | 34.39 / 2.84 (12.1x) | 2.55 / 0.97 (2.6x) | 3,599 / 899 |
| `ss_0p63v_125c` | DFFHQNx1 | 16.44 / 1.41 (11.6x) | 3.02 / 0.74 (4.1x) | 2,964 / 615 |
| `ss_0p63v_125c` | DFFLQNx2 | 32.42 / 1.41 (23.0x) | 1.91 / 0.75 (2.5x) | 2,967 / 619 |
| `ff_0p77v_125c` | DFFHQNx1 | 4.75 / 1.28 (3.7x) | 1.07 / 0.77 (1.4x) | 942 / 578 |
| `ff_0p77v_125c` | DFFLQNx2 | 12.19 / 1.64 (7.4x) | 0.90 / 0.77 (1.2x) | 1,201 / 598 |
| `tt_0p50v_25c` | DFFHQNx1 | 20.20 / 1.82 (11.1x) | 3.79 / 0.87 (4.3x) | 3,823 / 764 |
| `tt_0p50v_25c` | DFFLQNx2 | 38.37 / 1.95 (19.6x) | 2.14 / 0.87 (2.5x) | 3,499 / 771 |
| all | both | 20.00 / 1.87 (10.7x) | 2.32 / 0.86 (2.7x) | 26,387 / 7,183 |

The full library took 26 minutes of wall time on 5 cores in run J, against 32 minutes on 6 cores for the timing part alone (run D) and 54 minutes on 7 cores for the constraints alone (run G).

### Settings of the time step (run K, `grid`)

`python scripts/deck_study.py grid --reference <lib/ of commit 359b826> --settings <setting>` runs the whole clock-to-output grid of both flops at `tt_0p70v_25c` and `ss_0p63v_m40c` (196 points, four table values each) at each setting and compares it with the committed fixed-step tables. It ran on 3 cores beside run J and the profile below, so its CPU times are comparable with each other but not with run I. Settings that fail the bounds (0.2% for a delay, 0.5% for a slew) are not used.

| setting | largest step | `chgtol` | `trtol` | output crossings | failed decks | CPU per point | largest delay difference | largest slew difference |
|---|---|---|---|---|---|---|---|---|
| `adopted` | 20 ps | 1e-18 | 0.5 | cubic | 0 of 28 | 2.36 s | +0.076% (DFFHQNx1 ss_0p63v_m40c cell_rise at (5, 0.72)) | +0.236% (DFFLQNx2 ss_0p63v_m40c fall_transition at (320, 11.52)) |
| `before` | 1 ps fixed | 1e-14 (ngspice's own) | 7 (ngspice's own) | straight line | 0 of 28 | 15.06 s | -0.000% (DFFHQNx1 ss_0p63v_m40c cell_rise at (40, 2.88)) | -0.000% (DFFHQNx1 tt_0p70v_25c rise_transition at (5, 11.52)) |
| `tolerance20_trtol1` | 20 ps | 1e-18 | 1 | cubic | 0 of 28 | 1.96 s | +0.100% (DFFHQNx1 ss_0p63v_m40c cell_rise at (5, 0.72)) | +0.498% (DFFLQNx2 ss_0p63v_m40c fall_transition at (20, 11.52)) |
| `tolerance20` | 20 ps | 1e-18 | 1 | straight line | 0 of 28 | 1.83 s | +0.114% (DFFHQNx1 tt_0p70v_25c cell_rise at (5, 23.04)) | +1.317% (DFFLQNx2 tt_0p70v_25c fall_transition at (40, 11.52)) |
| `tolerance10` | 10 ps | 1e-18 | 1 | cubic | 0 of 28 | 2.42 s | +0.100% (DFFHQNx1 ss_0p63v_m40c cell_rise at (5, 0.72)) | +0.337% (DFFLQNx2 tt_0p70v_25c fall_transition at (10, 11.52)) |
| `tolerance50` | 50 ps | 1e-18 | 1 | cubic | 0 of 28 | 1.68 s | +0.098% (DFFHQNx1 ss_0p63v_m40c cell_rise at (5, 0.72)) | +0.486% (DFFLQNx2 ss_0p63v_m40c fall_transition at (20, 11.52)) |
| `tolerance20_trtol7` | 20 ps | 1e-18 | 7 | cubic | 0 of 28 | 1.04 s | -1.226% (DFFHQNx1 tt_0p70v_25c cell_rise at (160, 0.72)) | +1.500% (DFFHQNx1 ss_0p63v_m40c fall_transition at (320, 0.72)) |
| `step5` | 5 ps fixed | 1e-14 | 7 | straight line | 0 of 28 | 2.25 s | +0.479% (DFFHQNx1 tt_0p70v_25c cell_rise at (80, 0.72)) | +6.857% (DFFHQNx1 tt_0p70v_25c rise_transition at (40, 0.72)) |
| `cubic5` | 5 ps fixed | 1e-14 | 7 | cubic | 0 of 28 | 2.32 s | +0.445% (DFFHQNx1 tt_0p70v_25c cell_rise at (80, 0.72)) | +2.746% (DFFHQNx1 tt_0p70v_25c fall_transition at (5, 0.72)) |
| `step10` | 10 ps fixed | 1e-14 | 7 | straight line | 14 of 28 | 1.98 s | +1.171% (DFFHQNx1 ss_0p63v_m40c cell_fall at (5, 0.72)) | +14.588% (DFFHQNx1 ss_0p63v_m40c rise_transition at (20, 0.72)) |
| `step20` | 20 ps fixed | 1e-14 | 7 | straight line | 28 of 28 | | every deck failed | |

A fixed step longer than 5 ps stops ngspice with "Timestep too small" in the write cycle (14 of 28 decks at 10 ps, every deck at 20 ps), and at 5 ps the slews at the smallest load are read up to 6.9% long, 2.7% with the cubic reading. With ngspice's own `chgtol` of 1e-14 C the truncation-error control never acts on a 7 nm cell, and at 1e-18 C it does. `trtol` 7 then reads delays 1.2% short. At `trtol` 1 a straight-line reading is 1.3% long on the slews and the cubic reading 0.50%, at the bound, and `trtol` 0.5 keeps the slews within 0.24% for a fifth more CPU time. A 10 ps largest step costs as much and moves the slews more (0.34%). The adopted setting is the first row of the table.

`python scripts/deck_study.py levers --settings chgtol19` ran the 32 points of the profile below with `chgtol` 1e-19 C. It cost up to seven times the adopted setting at the same point (DFFLQNx2 at `ss_0p63v_m40c`, 92.16 fF: 14.3 s and 14.8 s against 2.0 s and 6.4 s in the profile) and was not used.

### Phases of a clock-to-output point (run K, `profile`)

`python scripts/deck_study.py profile` runs each point of both flops at `tt_0p70v_25c` and `ss_0p63v_m40c`, at the smallest and largest load and clock slews of 5 and 320 ps, once whole and once cut at the end of each phase: after its first picosecond (start-up, reading the model card and the netlist), at the end of the state-setting write of 0, at the end of each measured edge (its clock ramp and the output's settle time) and of the quiet time between them. The CPU time of each cut is the less of two runs. A phase is the difference of two cuts, so a phase of a few tenths of a second carries the run-to-run spread of about 0.1 s and can come out slightly negative. It ran on 4 cores beside the grid study.

| cell | corner | clock slew (ps) | load (fF) | before (fixed 1 ps): start-up, write, edges, settle, whole (s) | after: start-up, write, edges, settle, whole (s) | speed-up |
|---|---|---|---|---|---|---|
| DFFHQNx1 | `tt_0p70v_25c` | 5 | 0.72 | 0.06, 1.73, -0.69, 1.51, **2.61** | 0.14, 0.68, 0.40, -0.06, **1.17** | 2.2 |
| DFFHQNx1 | `tt_0p70v_25c` | 5 | 46.08 | 0.07, 7.20, 2.07, 5.23, **14.57** | 0.14, 1.25, 0.49, 0.49, **2.36** | 6.2 |
| DFFHQNx1 | `tt_0p70v_25c` | 320 | 0.72 | 0.07, 1.53, 0.64, 0.88, **3.13** | 0.13, 0.58, 0.62, 0.07, **1.41** | 2.2 |
| DFFHQNx1 | `tt_0p70v_25c` | 320 | 46.08 | 0.07, 8.37, 3.80, 2.32, **14.56** | 0.14, 1.17, 0.74, 0.29, **2.34** | 6.2 |
| DFFHQNx1 | `ss_0p63v_m40c` | 5 | 0.72 | 0.06, 3.15, 0.51, 2.83, **6.56** | 0.08, 0.67, 0.41, 0.51, **1.66** | 3.9 |
| DFFHQNx1 | `ss_0p63v_m40c` | 5 | 46.08 | 0.06, 51.48, 0.71, 9.22, **61.47** | 0.13, 1.37, 0.93, 1.19, **3.63** | 16.9 |
| DFFHQNx1 | `ss_0p63v_m40c` | 320 | 0.72 | 0.08, 3.96, 1.13, 3.24, **8.40** | 0.08, 0.59, 0.60, 0.32, **1.59** | 5.3 |
| DFFHQNx1 | `ss_0p63v_m40c` | 320 | 46.08 | 0.07, 46.66, 6.25, 14.70, **67.67** | 0.10, 1.22, 1.07, 0.34, **2.73** | 24.8 |
| DFFLQNx2 | `tt_0p70v_25c` | 5 | 1.44 | 0.07, 0.73, 0.35, 0.45, **1.60** | 0.17, 0.51, 0.59, 0.48, **1.74** | 0.9 |
| DFFLQNx2 | `tt_0p70v_25c` | 5 | 92.16 | 0.04, 16.69, 7.93, 11.98, **36.64** | 0.10, 1.14, 0.14, 1.45, **2.83** | 12.9 |
| DFFLQNx2 | `tt_0p70v_25c` | 320 | 1.44 | 0.04, 0.74, 2.03, -0.59, **2.22** | 0.16, 0.46, 0.84, -0.01, **1.45** | 1.5 |
| DFFLQNx2 | `tt_0p70v_25c` | 320 | 92.16 | 0.07, 16.98, 9.26, 32.87, **59.16** | 0.16, 1.68, 0.23, 0.97, **3.04** | 19.5 |
| DFFLQNx2 | `ss_0p63v_m40c` | 5 | 1.44 | 0.07, 1.96, 0.50, 3.27, **5.80** | 0.15, 0.75, 0.06, 0.35, **1.32** | 4.4 |
| DFFLQNx2 | `ss_0p63v_m40c` | 5 | 92.16 | 0.07, 11.78, 14.75, 88.30, **114.90** | 0.11, 1.37, -0.22, 0.75, **2.01** | 57.2 |
| DFFLQNx2 | `ss_0p63v_m40c` | 320 | 1.44 | 0.07, 2.38, 3.11, 3.81, **9.38** | 0.15, 0.75, 0.45, 0.48, **1.83** | 5.1 |
| DFFLQNx2 | `ss_0p63v_m40c` | 320 | 92.16 | 0.07, 12.73, 12.58, 93.69, **119.07** | 0.15, 1.20, -0.34, 5.42, **6.43** | 18.5 |

Over the 16 points the CPU time fell from 528 s to 37.5 s (14.1 times less). At the fixed step, the settle time took 52% of it and the write 36%, and both grow with the load and the settle window. With the step control, the write takes 41%, the measured edges 19%, the settle time 35% and the start-up 6%. A settle window taken from the measured output slew instead of a fixed allowance per fF can shorten only the settle time, 35% of a point now. `python scripts/deck_study.py grid --measured <rows.json of the adopted grid> --settle-factor <k>` sets each slew row's window, as a base and a slope per fF, so that it covers k times the larger of delay plus 10-90% slew of the two output edges at every load of the row, measured at the adopted setting. The three runs below were made one after the other on 6 cores, the first two beside run L.

| settle window | failed decks | CPU per point | largest delay difference | largest slew difference |
|---|---|---|---|---|
| 2 x (delay + slew), 45% to 56% of it used | 0 of 28 | 2.28 s | +0.103% | +0.257% |
| 1.25 x (delay + slew) | 0 of 28 | 1.91 s | +0.101% | +0.241% |
| the fixed allowance (adopted) | 0 of 28 | 2.48 s | +0.076% | +0.236% |

The window from 1.25 times the measured delay plus slew cost about a fifth less and kept the tables within the bounds, but it needs each point's delay and slew before the point is run, so a deck would have to measure a first run or its neighbour first. The clock-to-output decks are now about a seventh of a unit's CPU time (run J), so the lever would save about 3% of a unit, and it is not adopted. The write is the largest phase left, and setting the state by `.ic` would remove it (see the constraint trials below).

### Constraint trials (run K, `trials`, `snapshot` and `bracket`)

`python scripts/deck_study.py trials` runs one reference trial (generous setup, setup of the rising data edge) of each flop at both corners, with data and clock slews of 5 and 320 ps, at the fixed 2 ps step of run G and with the adopted step control, whole and cut after its start-up and at the end of its write. Each figure is the less of two runs, made with no other job on the machine.

| cell | corner | slews (ps) | before (fixed 2 ps): start-up, write, edges, whole (s) | after: start-up, write, edges, whole (s) | speed-up |
|---|---|---|---|---|---|
| DFFHQNx1 | `tt_0p70v_25c` | 5 and 5 | 0.06, 0.37, 0.32, **0.74** | 0.11, 0.41, 0.52, **1.03** | 0.7 |
| DFFHQNx1 | `tt_0p70v_25c` | 320 and 320 | 0.06, 0.41, 1.39, **1.86** | 0.13, 0.39, 0.81, **1.33** | 1.4 |
| DFFHQNx1 | `ss_0p63v_m40c` | 5 and 5 | 0.06, 1.99, 12.15, **14.19** | 0.13, 0.42, 0.45, **0.99** | 14.3 |
| DFFHQNx1 | `ss_0p63v_m40c` | 320 and 320 | 0.04, 1.69, 3.32, **5.05** | 0.11, 0.49, 0.52, **1.13** | 4.5 |
| DFFLQNx2 | `tt_0p70v_25c` | 5 and 5 | 0.06, 0.40, 0.32, **0.78** | 0.13, 0.51, 0.32, **0.96** | 0.8 |
| DFFLQNx2 | `tt_0p70v_25c` | 320 and 320 | 0.06, 0.40, 0.81, **1.28** | 0.16, 0.38, 0.53, **1.06** | 1.2 |
| DFFLQNx2 | `ss_0p63v_m40c` | 5 and 5 | 0.06, 1.18, 0.47, **1.70** | 0.13, 0.46, 0.50, **1.09** | 1.6 |
| DFFLQNx2 | `ss_0p63v_m40c` | 320 and 320 | 0.06, 1.21, 1.51, **2.78** | 0.13, 0.49, 0.42, **1.04** | 2.7 |

Over the eight trials the CPU time fell from 28.4 s to 8.6 s (3.3 times less), but at `tt_0p70v_25c` the trial costs about as much as at the 2 ps step (0.7 to 1.4 times less), and at `ss_0p63v_m40c` 1.6 to 14 times less. The start-up of the adopted trial reads about 0.05 s longer, because the cut after 1 ps already holds the first steps of the step control. `trtol` 2 and 3 and `chgtol` 1e-17 C were also tried on the same eight trials (`--settings tolerance20_trtol2 tolerance20_trtol3 chgtol17`) and moved the total by less than the spread between two runs, so the constraint deck keeps `trtol` 1.

Two further levers were measured and not adopted.

- The state set by `.ic` instead of a write cycle (`snapshot`). The extracted nets are anonymous (`PM_` networks), so the study takes every node's voltage at the end of the write, 445 of them for DFFHQNx1 and 466 for DFFLQNx2 including the devices' internal nodes, and sets them all with `.ic` in a trial that starts at the measured edge. ngspice accepts the internal node names, and at the eight reference trials of the `trials` study the trials from the snapshot took 6.3 s against 8.7 s as run (27% less), with clock-to-output within 0.007 ps of the trial as run. Seven of the eight took 45% to 58% less, and one (DFFHQNx1 at `ss_0p63v_m40c`, slews 5 ps) took 2.3 s against 0.9 s in both runs of the study, because the step control resolves a start-up transient there. It is not adopted in this change. It made one trial of the eight 2.5 times slower, the trial would then hold no write edge, which the planted fault of finding T5 (`tests/faults/reference_wrong_edge.patch`, the reference timed from the write edge) is built on, and every constraint row would need a state run of its own and a place for the trial template in the cache key and the manifest. It stays the largest lever measured for a trial.
- The start and step of the bracket (`bracket`). The study replays the bisection engine on every point of run J's cache with a threshold in the middle of the point's final bracket, which reproduces the runs of every point exactly. A neighbouring start saves 0.43 runs per point against a start at 0 ps, and a smaller step saves at most 0.3 runs per point but leaves points with an open bracket at its 12 steps.

| search | points | runs per point | points not found |
|---|---|---|---|
| as run (start at the point before, step 10 ps scaled) | 640 | 11.00 | 0 |
| step halved | 640 | 10.71 | 2 |
| step quartered | 640 | 10.95 | 16 |
| start 0 ps | 640 | 11.43 | 0 |
| start 0 ps, step halved | 640 | 11.65 | 3 |

A constraint trial is therefore not five times cheaper at every corner. At the typical and fast corners the 2 ps step of run G already cost about 1 s per trial, and what remains is ngspice's start-up and the four edges of the trial (the write pulse, the data and clock ramps and the output), which the step control resolves finely. At the slow and low-supply corners the long settle windows dominated the 2 ps runs, and there the trial is 2.5 to 6 times cheaper.

## CI on 2 cores (run BP)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 6b8220b (setup and hold on the 6x6 index with the check between grid points), with run BO on cores 2 to 7 for its first 20 minutes. It exited 0, and `make check` took 1934 s (32 min 14 s): tests 320 s, sample 575 s (DFFHQNx1 at `tt_0p70v_25c`, its 160 constraint points and 16 check points among them), stale 315 s, push-out 7 and 150 s, the check between grid points of ICGx2 and DHLx1 109 s (48 points of 12 tables, none outside the bound, worst +1.33 ps against 2.00 ps), mapping 8 s, paths 49 s, playback and claims 94 s (440 jobs, none failed), window check 11 s, signoff 268 s (SIGNOFF OPEN: lock, rebuilt, liberty, reference and faults passed, and logic and arcs failed only on the `tool:` rows at `ss_0p63v_m40c`).

## CI on 2 cores (run BJ)

`env HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run` in a fresh clone of commit 22f0762 (the window profiles and a corner of your own), with nothing else running on those cores. It exited 0, and `make check` took 1801 s (30 min 1 s): tests 334 s, sample 429 s (DFFHQNx1 at `tt_0p70v_25c` with its twelve window profiles, 327 points, whose rebuilt window rows matched the committed ones with no difference), stale 330 s (30 units, 30 spot-checked), push-out 8 and 167 s, mapping 5 s, paths 60 s, playback and claims 101 s (440 jobs, none failed), window check 12 s (7 profiles struck, none failed), signoff 323 s (SIGNOFF OPEN, only the `tool:` rows open).

## CI on 2 cores (run BG)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 5a5fb31 (the side states of SDFHx1 and the critical charge of every cell), with run BF and the first window runs on cores 2 to 7 for most of it. It exited 0, and `make check` took 1948 s (32 min 28 s): tests 295 s, sample 237 s, stale 433 s (30 units, 30 spot-checked), push-out 11 and 267 s, mapping 10 s, paths 122 s, playback and claims 173 s (440 jobs, none failed), signoff 368 s (SIGNOFF OPEN, only the `tool:` rows open).

## CI on 2 cores (run AW)

`env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit f676e34 (the strike bench, DLLx2 and SDFHx1 at `ss_0p63v_m40c` with their own options, the DLLx2 path, and the time-point limit with the fixes of review P1 to P7), with nothing else running. It exited 0, and `make check` took 1618 s (26 min 58 s).

| step | wall time | user time |
|---|---|---|
| install (venv) | 24 s | 22 s |
| tests (974 passed, 2 expected failures) | 202 s | 203 s |
| sample DFFHQNx1, whole | 299 s | 574 s |
| stale, 30 units | 334 s | 615 s |
| push-out, DFFHQNx1 from the sample | 11 s | 20 s |
| push-out, DFFLQNx2, DHLx1, DLLx2, ICGx2 and SDFHx1 from `lib/` at `tt_0p70v_25c` | 180 s | 352 s |
| Yosys mapping, five corners | 8 s | 5 s |
| timed paths, three paths at five corners | 93 s | 180 s |
| playback and claims, 160 jobs | 51 s | 91 s |
| `signoff run`, with four planted faults | 405 s | 774 s |

The mapping passed 20 designs at five corners with no listed miss, the latch register transparent while the clock is low now mapped onto DLLx2 at `ss_0p63v_m40c` too. The path through DLLx2 passed at every corner, its whole-path errors between -0.44% (`tt_0p50v_25c`) and +0.57% (`ff_0p77v_125c`). The stale check passed all 30 units. `signoff run` ended SIGNOFF OPEN: lock, rebuilt, liberty, reference and faults (4 of 4) passed, and logic and arcs failed only on the `tool:` rows of DFFLQNx2, ICGx2 and SDFHx1 at `ss_0p63v_m40c`.

## CI on 2 cores (run AO)

`env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit 5021fc9 (the strike bench, the remade flop units and the time-point limit), with run AU and signoff and study runs on cores 2 to 7 for most of it. It exited 0, and `make check` took 1622 s (27 min 2 s).

| step | wall time | user time |
|---|---|---|
| install (venv) | 29 s | 25 s |
| tests (956 passed, 2 expected failures) | 217 s | 218 s |
| sample DFFHQNx1, whole (timing, constraints, six snapshots, critical charge of 8 groups, timestep check) | 303 s | 583 s |
| stale, 29 units (manifests with the snapshots and strike decks, text, spot points, tightness) | 344 s | 635 s |
| push-out, DFFHQNx1 from the sample | 11 s | 18 s |
| push-out, DFFLQNx2, DHLx1, DLLx2, ICGx2 and SDFHx1 from `lib/` at `tt_0p70v_25c` | 193 s | 379 s |
| Yosys mapping, five corners | 8 s | 6 s |
| timed paths, five corners | 63 s | 119 s |
| playback and claims, 80 groups and 80 claims at five corners (160 jobs) | 58 s | 106 s |
| `signoff run`, with four planted faults | 386 s | 741 s |

Against run AH, the sample fell from 927 s to 303 s and playback and claims from 483 s to 58 s, and the whole of `make check` from 3160 s to 1622 s. `signoff run` ended SIGNOFF OPEN: rebuilt passed (the sample's Liberty, critical charge and output load included, equals the committed one), faults passed 4 of 4, and liberty, logic and arcs failed only on their rows in `signoff/pending`. The misses of the sample equal its committed rows, playback and every claim passed at every corner, the stale check passed all 29 units, and the CSV check found no difference.

## CI on 2 cores (run AH)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit e51c4c7 (this part before the disagreement rule of review Q12 and the 0.1% width of the unseen points), with run AG on cores 2 to 7 for most of it. It exited 0, and `make check` took 3160 s (52 min 40 s).

| step | wall time | user time |
|---|---|---|
| install (venv) | 40 s | 35 s |
| tests (821 passed, 1 expected failure) | 176 s | 166 s |
| sample DFFHQNx1, whole (timing, constraints, critical charge of 8 groups, timestep check) | 927 s | 1806 s |
| stale, 29 units (manifests with the strike decks, text, spot points, tightness) | 535 s | 982 s |
| critical-charge CSV against the Liberty, five corners | not timed, a few seconds | |
| push-out, DFFHQNx1 from the sample | 12 s | 21 s |
| push-out, DFFLQNx2, DHLx1, DLLx2, ICGx2 and SDFHx1 from `lib/` at `tt_0p70v_25c` | 254 s | 497 s |
| Yosys mapping, five corners | 14 s | 9 s |
| timed paths, five corners | 89 s | 166 s |
| playback and claims, 80 groups and 80 claims at five corners (160 jobs) | 483 s | 947 s |
| `signoff run`, with four planted faults | 616 s | 1157 s |

Against run AC, the sample grew by 544 s (its critical charge and timestep check) and playback added 483 s, so CI passed 45 minutes; DFFLQNx2 already left the sample in run V, and no other line was cut. `signoff run` ended SIGNOFF OPEN: rebuilt passed (the sample's Liberty, critical charge included, equals the committed one), faults passed 4 of 4 (the direction rule stopped `make fault-qcrit` with "node MH, polarity 101: first excursion", the charge rule with "differs from the closed form", playback failed on the charges written in attocoulombs, and signoff's logic item caught DFFLQNx2 written as a rising-edge flop), and liberty, logic and arcs failed only on their rows in `signoff/pending`. The kit median at `tt_0p70v_25c` was 3.42%, the worst delay error -2.56% and the worst slew error +5.54% (+1.78 ps), as in run AC. Playback and every claim passed at every corner, the stale check passed all 29 units, the CSV check found no difference, and the mapping and timed paths passed as in run AA.

## CI on 2 cores (run AC)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit c94ebd1, with nothing else running on the machine. It exited 0, and `make check` took 1892 s (31 min 32 s).

| step | wall time | user time |
|---|---|---|
| install (venv) | 42 s | 39 s |
| tests (602 passed, 1 expected failure) | 165 s | 165 s |
| sample DFFHQNx1 | 383 s | 736 s |
| stale, 29 units (manifests, text, spot points, tightness) | 561 s | 1031 s |
| push-out, DFFHQNx1 from the sample | 19 s | 33 s |
| push-out, DFFLQNx2, DHLx1, DLLx2, ICGx2 and SDFHx1 from `lib/` at `tt_0p70v_25c` | 281 s | 549 s |
| Yosys mapping, five corners | 9 s | 6 s |
| timed paths, five corners | 49 s | 94 s |
| `signoff run` | 371 s | 715 s |

`signoff run` ended SIGNOFF OPEN. rebuilt, reference and faults passed (the planted fault, now written by `python -m ocf rewrite`, was caught), and liberty, logic and arcs failed only on their rows in `signoff/pending`: DLLx2 absent at `ss_0p63v_m40c`, and the `tool:` rows of DFFLQNx2, ICGx2 and SDFHx1 there. The kit median at `tt_0p70v_25c` was 3.42%. Over all corners, the worst delay error against ngspice was -2.56% (DHLx1 D to Q at `ss_0p63v_m40c`, between grid points) and the worst slew error +5.54% (+1.78 ps, within 2 ps; ICGx2 CLK to GCLK at `ss_0p63v_125c`); SDFHx1's worst was -1.80% (-0.72 ps, a CLK-to-QN slew at `ss_0p63v_125c`). The stale check passed all 29 committed units, the push-out check passed every table of the six cells at `tt_0p70v_25c`, the mapping passed 19 designs with one listed miss, and the timed paths passed at every corner with the errors of run AA.

## CI on 2 cores (run V)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit d87d863 (the latches and clock gate as landed). CI took 44 min 20 s, of which `make check` 2660 s.

| step | wall time |
|---|---|
| install (venv) | 35 s |
| tests (448 passed, 1 expected failure) | 489 s |
| sample DFFHQNx1 | 426 s |
| sample DFFLQNx2 | 416 s |
| stale, 24 units | 833 s |
| push-out, the two flip-flops and DHLx1, DLLx2 and ICGx2 at `tt_0p70v_25c` | 26 s and 39 s |
| `signoff run` | about 400 s |

`signoff run` ended SIGNOFF OPEN with only the rows of `signoff/pending` failing. At 44 minutes CI stood just under the architecture's 45-minute line, with the scan flop, the Yosys mapping and the timed paths still to come, so DFFLQNx2 left the sample with the next part.

## CI on 2 cores (run P)

`env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit c1c3a24, while runs of other work used the other cores. `make check` took 37 min 51 s (2271 s).

| step | wall time | user time |
|---|---|---|
| install (venv) | 29 s | 26 s |
| tests (448 passed, 1 expected failure) | 413 s | 367 s |
| sample DFFHQNx1 | 334 s | 641 s |
| sample DFFLQNx2 | 403 s | 769 s |
| stale, 24 units (manifests, text, spot points, tightness) | 657 s | 1067 s |
| push-out, the two flip-flops | 31 s | 52 s |
| push-out, DHLx1, DLLx2 and ICGx2 at `tt_0p70v_25c` | 43 s | 71 s |
| `signoff run` | 350 s | 623 s |

Every step passed but one item of `signoff run`: its `[[rebuilt]]` glob still named every file of `lib/tt_0p70v_25c`, which now holds five units against the sample's two. The glob now names the flip-flops of the sample. signoff's faults item caught the planted fault, reference passed, and liberty, logic and arcs failed only on their rows in `signoff/pending`. The stale check passed all 24 committed units, and the push-out check passed all tables of the five cells at `tt_0p70v_25c`.

## CI on 2 cores (run L)

Each step of `make check` prints its own time. Run H's figures, with the decks at a fixed step, stand beside them.

| CI line | what ran | wall time, run H / run L | CPU time (user), run H / run L |
|---|---|---|---|
| install | the venv from PyPI (`make venv`) | 36 s / 40 s | 33 s / 35 s |
| unit tests | `pytest`, 294 / 325 tests, with the ngspice cross-checks, the comparisons with the deck at a fixed 1 ps step, the spot and tightness test at `ff_0p77v_125c`, the stand-in at `ss_0p63v_m40c` and the wrong-edge patch of the push-out check | 258 s / 310 s | 241 s / 278 s |
| sample, DFFHQNx1 at the reference corner, whole (timing, capacitance, constraints) | from an empty cache | 594 s / 409 s | 1111 s / 764 s |
| sample, DFFLQNx2 at the reference corner, whole | from an empty cache | 744 s / 387 s | 1376 s / 744 s |
| spot points, tightness and input manifests, 10 units | `python -m ocf stale` | 323 s / 291 s | 552 s / 463 s |
| push-out checks, 2 sample units, 8 tables | `python -m ocf pushout` | 22 s / 29 s | 38 s / 48 s |
| `signoff run`, 10 cell-corners and one planted fault (49 s of it in run L) | `signoff run signoff/ocf.toml` | 197 s / 241 s | 349 s / 432 s |
| whole `make check` | | 2185 s / 1717 s | |

CI took 28 minutes 37 seconds, against 36 minutes 25 seconds in run H, and stays under the 45 minutes at which DFFLQNx2 would leave the sample. The sample units gained less than the library as a whole, because at the typical corner a constraint trial costs about as much as before (see "Constraint trials" above), and the constraint tables are most of a sample unit. The tests took longer, because two of them now also run the deck at a fixed 1 ps step. Run L's sample rebuilt both typical-corner files and their manifests byte for byte equal to the committed ones (`[[rebuilt]]` passed, and `cmp` found no difference), and the spot points and tightness trials of all ten units passed.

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

## Latches and clock gate (runs N, O, Q, R, S, T and P)

DHLx1, DLLx2 and ICGx2 were characterised at every corner with the decks `clk2q.sp` (the latches' opening edge), `comb.sp` (D to Q, CLK to GCLK), `pincap.sp`, `constraint.sp` (the latches) and `gate.sp` (the clock gate). The flip-flops' decks and Liberty text are unchanged, so their committed units and manifests were kept.

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| N | `python -m ocf characterise --corner tt_0p70v_25c --cell DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R ICGx2_ASAP7_75t_R --workers 6` | this change before review: as committed but for a message, the floating-port check, the row-stop check and the clock-gate rule of review Y3, none of which moves a latch value | 6 | 9 min 43 s | 49 min 41 s user; ngspice per unit below |
| O | the same at the four product corners, `--workers 7` | as N | 7 | stopped after 45 min | not kept (see below) |
| Q | `python -m ocf --build build_q characterise --cell ICGx2_ASAP7_75t_R --workers 5`, then its three rows at `tt_0p50v_25c` again | as committed but for the row-stop check | 5 | 28 min, with runs R and S beside it | 115 min user |
| R | `python -m ocf --build build_l characterise --corner tt_0p50v_25c ss_0p63v_125c ff_0p77v_125c --cell DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R --workers 3` | as committed but for the row-stop check | 3 | 21 min 46 s | 50 min user |
| S | `python -m ocf --build build_m characterise --corner ss_0p63v_m40c --cell DHLx1_ASAP7_75t_R --workers 2` | as R | 2 | 10 min 7 s | 12 min user |
| T | `signoff run signoff/ocf.toml --only liberty,logic,arcs,reference` on the merged libraries of `lib/` | the committed libraries | 8 | 2 min | 8 min 41 s user |

Run O was stopped. Its trials of DLLx2 at `ss_0p63v_m40c` that capture 0 took about 35 s each, against 1.7 s for that cell's other trials at the corner: in one of them (hold of the rising data edge, clock slew 80 ps) ngspice took 2457 of its 3760 time points between 1.78 and 1.80 ns, with steps down to 2e-17 s, while nothing switched and the node between two off devices of the feedback stack drifted at 0.188 V. The same deck cut at 1.83 ns ran in 1 s. DLLx2 at `ss_0p63v_m40c` therefore stands in `signoff/pending` unbuilt. The measuring code changed while run O ran (the clock-gate rule of review Y3, a message, the floating-port check), so its cached results no longer matched the cache key, and runs Q, R and S made the units again with the new code. Run Q's first pass stored three rows of ICGx2 at `tt_0p50v_25c` whose trials had been stopped by a signal as point errors, so those rows were removed from its cache and run again. A trial stopped by a signal now fails its whole row, which is not cached.

The committed units came from these runs: DHLx1 and DLLx2 at `tt_0p70v_25c` from run N, at `tt_0p50v_25c`, `ss_0p63v_125c` and `ff_0p77v_125c` from run R, DHLx1 at `ss_0p63v_m40c` from run S, and ICGx2 at every corner from run Q. No unit missed. Every bracket closed, every bisection reached 0.5 ps, no point was non-monotonic, and setup plus hold is non-negative at every grid point.

### ngspice CPU time per cell and corner

From `python -m ocf summary` of each run's build folder. The clock-gate rows hold 8 constraint tables, the latches 4.

| corner | cell | run | ngspice CPU, whole unit (s) | constraint tables (s) | runs per constraint point |
|---|---|---|---|---|---|
| `tt_0p70v_25c` | DHLx1 | N | 464 | 380 | 10.77 |
| `tt_0p70v_25c` | DLLx2 | N | 670 | 558 | 10.84 |
| `tt_0p70v_25c` | ICGx2 | Q | 1527 | 1493 | 11.56 |
| `ss_0p63v_m40c` | DHLx1 | S | 707 | 539 | 11.36 |
| `ss_0p63v_m40c` | DLLx2 | O, stopped | not finished | | |
| `ss_0p63v_m40c` | ICGx2 | Q | 1715 | 1660 | 11.61 |
| `ss_0p63v_125c` | DHLx1 | R | 438 | 351 | 11.17 |
| `ss_0p63v_125c` | DLLx2 | R | 570 | 378 | 11.19 |
| `ss_0p63v_125c` | ICGx2 | Q | 1591 | 1541 | 11.56 |
| `ff_0p77v_125c` | DHLx1 | R | 371 | 310 | 10.33 |
| `ff_0p77v_125c` | DLLx2 | R | 422 | 340 | 10.33 |
| `ff_0p77v_125c` | ICGx2 | Q | 1343 | 1307 | 10.90 |
| `tt_0p50v_25c` | DHLx1 | R | 517 | 376 | 11.62 |
| `tt_0p50v_25c` | DLLx2 | R | 589 | 412 | 11.62 |
| `tt_0p50v_25c` | ICGx2 | Q | 1705 | 1661 | 11.93 |

### signoff's worst arc error per arc kind (run T)

`python -m ocf report --by-arc` on run T's `report.json`. Every item passed. The bound is 5% or 2 ps.

| arc | worst delay error | worst slew error |
|---|---|---|
| CLK to QN (flip-flops) | -0.99% (-1.57 ps), DFFLQNx2 at `ss_0p63v_125c`, between grid points | -1.42% (-0.75 ps), DFFHQNx1 at `ss_0p63v_125c`, between grid points |
| CLK to Q (latches) | -0.76% (-0.90 ps), DHLx1 at `ss_0p63v_m40c`, between grid points | -1.71% (-0.41 ps), DHLx1 at `ss_0p63v_125c`, between grid points |
| D to Q (latches) | -2.56% (-2.30 ps), DHLx1 at `ss_0p63v_m40c`, between grid points | -1.78% (-0.60 ps), DLLx2 at `ss_0p63v_125c`, between grid points |
| CLK to GCLK (clock gate) | -1.87% (-0.61 ps), ICGx2 at `ff_0p77v_125c`, between grid points | +5.54% (+1.78 ps), ICGx2 at `ss_0p63v_125c`, fall between grid points, within 2 ps |

At `tt_0p70v_25c` the worst are -2.05% (-0.61 ps) on D to Q of DHLx1 and -1.78% (-0.76 ps) on the clock gate's fall. The kit median at `tt_0p70v_25c` is 3.26% for delays and slews (25% allowed) and 12.0% for constraints (reported, not judged). 104 setup and hold items passed in the same check run with `-v` before the ICGx2 rows below were added (68 of them of the three new cells): the cell works just past each written value and is disturbed about 30% short of it.

ICGx2 at `ss_0p63v_m40c` is not simulated by signoff: its benches' operating point does not converge there ("Timestep too small; initial timepoint"), as for DFFLQNx2, and a `start` on one node did not help. Its logic and arcs items stand in `signoff/pending` as `tool:` rows, with the spot points and tightness check of `python -m ocf stale` in their place. No grid point was added: every item between grid points passed.

## Scan flop, Yosys mapping and timed paths (runs W, X, Y, Z, AA and AB)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| W | `python -m ocf characterise --corner <all five> --cell SDFHx1_ASAP7_75t_R --workers 7`, from an empty cache | this change before the capacitance deck's `abstol` and before the `when` of review Z3 | 7, with runs X, Y and Z beside it for most of it | 161 min | 632 min user |
| W2 | `python -m ocf --build build/sdfh characterise --corner <all five> --cell SDFHx1_ASAP7_75t_R --workers 3`, on run W's cache | this change with the capacitance deck's `abstol` | 3 | 2 min 20 s | 4 min user |
| W3 | the same again after the `when` of review Z3, which changed only the Liberty text | this change as committed | 3 | 1 min 10 s | 1 min user |
| X | the four capacitance decks of SDFHx1 at `tt_0p50v_25c`, filled by `characterise.pincap_decks`, run with `.options abstol=1e-10` added, from a `/tmp` script, against run W's results | this change | 1 | | 12 to 17 s a deck |
| Y | `python -m ocf --build build/full_a characterise --corner tt_0p70v_25c ss_0p63v_125c ff_0p77v_125c tt_0p50v_25c --cell <the other five cells> --workers 6` and `python -m ocf --build build/full_b characterise --corner ss_0p63v_m40c --cell DFFHQNx1 DFFLQNx2 DHLx1 ICGx2 --workers 2`, from empty caches | this change as committed | 8, with run W beside them | 93 and 87 min | 291 and 81 min user |
| Z | `python -m ocf --build build/dll characterise --corner ss_0p63v_m40c --cell DLLx2_ASAP7_75t_R --workers 4` | this change | 4 | stopped after 16 of 166 points; its workers ran on for 45 min (review P2) | not kept |
| AA | `python -m ocf mapping` and `python -m ocf paths --workers 2` on the merged libraries of `lib/` | this change as committed | 2 | 9 s and 1 min 39 s | 6 s and 3 min 11 s user |
| AB | `signoff run signoff/ocf.toml --only liberty,logic,arcs(,reference)` on the merged libraries of `lib/`, three times | this change (the second and third runs as committed) | 8 | 3 to 6 min | 16 to 23 min user |

The capacitance deck changed (`abstol`, review Z7), so every committed unit's manifest changed, and run Y made the 24 units of the other five cells again from empty caches with the current decks and measuring code. Against the committed files of the previous commit, `python -m ocf compare` found every delay, slew and constraint table of the 24 units unchanged (largest difference +0.000), and the capacitances moved in their sixth digit. The first process of run Y was stopped after 48 points and started again with more workers; it took its finished rows from its cache.

Run W's capacitance decks of SDFHx1 at `tt_0p50v_25c` took 806 s (D) and 1,784 s (CLK) of CPU with ngspice's default `abstol`; with `abstol` at 100 pA (run X) the same decks took 12 to 17 s and the values moved by at most 0.15% (D with SI held high, rise: 0.39393 fF against 0.39451 fF; every other value within 0.0004 fF). The capacitance decks of run W at `ss_0p63v_m40c` and two at `tt_0p70v_25c` were stopped, as their results were replaced by run W2's.

One row of SDFHx1 at `ss_0p63v_m40c`, the setup of SE's falling edge with D high and SI low at clock slew 80 ps, ran a trial at data slew 320 ps for over 40 minutes of CPU at 2.3 ps of simulated time a minute, with ngspice's steps falling to about 1e-14 s where nothing switched. It was stopped in runs W, W2 and W3, which fails the row, and the table stands in `signoff/pending` as a miss; the other 15 tables of the unit are written.

### ngspice CPU time of SDFHx1 (runs W and W2)

From `python -m ocf --build build/sdfh summary`, which counts every ngspice run behind a unit, cached or not. A unit holds 16 constraint tables.

| corner | ngspice CPU, whole unit (s) | constraint tables (s) | runs per constraint point | longest clock-to-output |
|---|---|---|---|---|
| `tt_0p70v_25c` | 5,048 | 4,862 | 10.86 | 291.5 ps at slew 320 ps, 46.08 fF |
| `ss_0p63v_m40c` | 10,838 | 10,386 | 11.44 | 423.9 ps at slew 320 ps, 46.08 fF |
| `ss_0p63v_125c` | 4,687 | 4,516 | 11.21 | 457.6 ps at slew 320 ps, 46.08 fF |
| `ff_0p77v_125c` | 4,150 | 3,993 | 10.39 | 214.2 ps at slew 320 ps, 46.08 fF |
| `tt_0p50v_25c` | 7,861 | 7,655 | 11.69 | 612.2 ps at slew 320 ps, 46.08 fF |

The `ss_0p63v_m40c` figure counts the stopped trial's row only as far as it ran.

### Timed paths (run AA)

OpenSTA's whole-path arrival at the capturing flop's D against ngspice's, from the launching clock edge, in ps; the error is OpenSTA's less ngspice's over ngspice's. Bound 10%.

| corner | path | fall: ngspice / OpenSTA / error | rise: ngspice / OpenSTA / error | slack fall / rise (ps) |
|---|---|---|---|---|
| `tt_0p70v_25c` | ICGx2, DFFHQNx1, DHLx1, DFFLQNx2 | 129.97 / 130.75 / +0.60% | 126.64 / 127.31 / +0.53% | 886 / 903 |
| `tt_0p70v_25c` | ICGx2, DFFLQNx2, SDFHx1 | 102.01 / 101.72 / -0.29% | 95.16 / 94.82 / -0.35% | 914 / 909 |
| `ss_0p63v_m40c` | ICGx2, DFFHQNx1, DHLx1, DFFLQNx2 | 184.96 / 185.60 / +0.35% | 180.55 / 181.02 / +0.26% | 834 / 859 |
| `ss_0p63v_m40c` | ICGx2, DFFLQNx2, SDFHx1 | 146.93 / 146.32 / -0.41% | 134.13 / 133.45 / -0.51% | 875 / 869 |
| `ss_0p63v_125c` | ICGx2, DFFHQNx1, DHLx1, DFFLQNx2 | 200.94 / 202.21 / +0.63% | 193.24 / 194.40 / +0.60% | 819 / 846 |
| `ss_0p63v_125c` | ICGx2, DFFLQNx2, SDFHx1 | 157.45 / 157.04 / -0.26% | 140.67 / 140.26 / -0.29% | 861 / 859 |
| `ff_0p77v_125c` | ICGx2, DFFHQNx1, DHLx1, DFFLQNx2 | 98.42 / 99.39 / +0.99% | 96.18 / 96.99 / +0.84% | 915 / 926 |
| `ff_0p77v_125c` | ICGx2, DFFLQNx2, SDFHx1 | 76.60 / 76.49 / -0.14% | 72.70 / 72.57 / -0.18% | 935 / 930 |
| `tt_0p50v_25c` | ICGx2, DFFHQNx1, DHLx1, DFFLQNx2 | 282.48 / 282.19 / -0.10% | 271.89 / 270.97 / -0.34% | 739 / 781 |
| `tt_0p50v_25c` | ICGx2, DFFLQNx2, SDFHx1 | 225.00 / 223.74 / -0.56% | 197.86 / 196.38 / -0.74% | 798 / 797 |

The worst whole-path error per corner is +0.60% (`tt_0p70v_25c`), -0.51% (`ss_0p63v_m40c`), +0.63% (`ss_0p63v_125c`), +0.99% (`ff_0p77v_125c`) and -0.74% (`tt_0p50v_25c`). Each stage's own delay lies within -2.40% to +3.41% of ngspice's (bound 25%), and OpenSTA's arrival equals the sum of the Liberty tables within 0.1% at every corner. The first path's figures equal those of its first runs, before the second path and the stage bound were added.

### Yosys mapping (run AA)

At every corner the rising counter maps onto 4 DFFHQNx1, the falling counter onto 4 DFFLQNx2 and the latch register transparent while the clock is high onto 4 DHLx1, with INVx1, NOR2xp33, NOR3xp33, NOR4xp25 and XNOR2xp5 for the logic. The register transparent while the clock is low maps onto 4 DLLx2 at four corners and is a listed miss at `ss_0p63v_m40c`, where DLLx2 is not written (its pending row). 19 of 20 designs pass, one is a listed miss, none fails.

### signoff on the new units (run AB)

SDFHx1 passed every liberty item and every logic, delay, slew, capacitance, setup and hold item at four corners. In the first run, with SI's groups under `when : "SE"`, the arcs check tried D high for the setup of SI's falling edge at `tt_0p70v_25c` and found the cell still failing at 21.38 ps where the table gives 19.38 ps; the second run tried D low and passed the same item. Review Z3 and Z8 give the change that followed: every held input now enters the `when`. At `ss_0p63v_m40c`, signoff's operating point does not converge for SDFHx1, also with `start` on its slave node, as for DFFLQNx2 and ICGx2 there; those items stand in `signoff/pending` as `tool:` rows.

## Critical charge of the two flip-flops (runs AD, AE, AF, AG and AH)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AD | `python -m ocf --build /tmp/qb qcrit --corner tt_0p70v_25c --cell DFFHQNx1_ASAP7_75t_R`, three times, with the strike at 0.75, 1.0 and 1.5 settle windows after the start | this change before the recovery rule | 8 | 2 min 38 s, 3 min 36 s and 3 min 15 s | 10.6, 13.1 and 14.8 min user |
| AE | `python -m ocf --build build/charge rewrite --charge --corner <all five> --cell DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R --workers 8` | this change before the recovery rule of review Q12; its results were replaced by run AF | 8 | 31 min | not kept |
| AF | the same command, from an empty cache for the strike decks | this change as committed, less three later edits that run no strike of a grid job: the claim's first strike capped at 50 fC, the CSV's peak from the written charge, and the timestep check's time-point condition, which every unit meets | 8 | 35 min | 15,461 s of ngspice CPU in 5,655 strike runs of the ten units (below) |
| AG | `python -m ocf --build build/unseen unseen --workers 6` under `taskset -c 2-7`, on the committed libraries | commit e51c4c7, whose unseen bisection stopped at 1% | 6 | 28 min 30 s | not kept |
| AG2 | `python -m ocf --build build/unseen2 unseen --workers 6` under `taskset -c 2-7`, on the same libraries | this change as committed: the unseen points bisected to 0.1%, and output and node that disagree run again with a longer recovery | 6 | 31 min 57 s | not kept |
| AH | `env HOME=$(mktemp -d) bash .ci/run` in a fresh clone, under `taskset -c 0,1` | this change as committed | 2 | see below | see below |

`rewrite --charge` finds the critical charge of the committed flop units again and writes it with their committed timing, after checking that their timing decks and inputs are those of the current sources (review Q3 and Q13). `publish` then copied each unit, its manifest and its CSV rows, and `misses --write` rewrote the units' rows, of which none is a `qcrit:` row. The other four cells were written again by `python -m ocf rewrite` (no simulation) for the new header lines, with their manifests unchanged.

Run AD moved the strike from three quarters of a settle window to one and a half, because at three quarters DFFHQNx1's SS 010 found 0.857 fC at 10 ps against 0.976 fC at one window and 0.987 fC at one and a half (review Q11). From one window to one and a half every node and polarity moved by at most one step of the 1% bisection (MH 010 0.7862 to 0.7905 fC, SH 101 0.8078 to 0.8122 fC at 10 ps).

In run AE every unit but those at `tt_0p50v_25c` came out whole. There the timestep check's strike on DFFHQNx1's MH left the output at 0.438 V of 0.5 V at the end of the run, and a strike on DFFLQNx2's MS left output and node near 0.18 V, so the upset rule gave an error, and all of DFFHQNx1's groups and DFFLQNx2's MS 101 were left out. The recovery rule (review Q12) runs such a strike again with 4 and then 16 settle windows of recovery. Run AF made every unit again with it, and the strike plans that the manifests hash now name it.

### Strike runs, timestep and claims per unit (run AF)

From the units' summaries in `build/charge/units/`. A unit holds eight groups (four nodes, two polarities) of five fall constants each, and its runs count the two runs without a pulse, the searches, the monotonicity strikes and the two playback strikes of every group, and the timestep check's two bisections.

| corner | cell | strike runs | ngspice CPU (s) | groups written | claims | timestep: charge at 1 ps / 0.5 ps (fC), move | time points at 1 ps / 0.5 ps |
|---|---|---|---|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | 567 | 831 | 8 | 8 | 0.6899 / 0.6890, 0.14% | 607 / 1183 |
| `tt_0p70v_25c` | DFFLQNx2 | 567 | 611 | 8 | 8 | 0.7089 / 0.7079, 0.14% | 641 / 1294 |
| `ss_0p63v_m40c` | DFFHQNx1 | 562 | 2486 | 8 | 8 | 0.5459 / 0.5451, 0.14% | 1524 / 3013 |
| `ss_0p63v_m40c` | DFFLQNx2 | 561 | 2355 | 8 | 8 | 0.5571 / 0.5563, 0.14% | 1809 / 3530 |
| `ss_0p63v_125c` | DFFHQNx1 | 567 | 2016 | 8 | 8 | 0.5256 / 0.5249, 0.14% | 1524 / 3013 |
| `ss_0p63v_125c` | DFFLQNx2 | 564 | 1698 | 8 | 8 | 0.5437 / 0.5429, 0.14% | 1679 / 3327 |
| `ff_0p77v_125c` | DFFHQNx1 | 571 | 880 | 8 | 8 | 0.8551 / 0.8545, 0.07% | 607 / 1183 |
| `ff_0p77v_125c` | DFFLQNx2 | 575 | 909 | 8 | 8 | 0.8833 / 0.8821, 0.14% | 684 / 1337 |
| `tt_0p50v_25c` | DFFHQNx1 | 557 | 2088 | 8 | 8 | 0.3982 / 0.3974, 0.20% | 1524 / 6472 |
| `tt_0p50v_25c` | DFFLQNx2 | 564 | 1587 | 8 | 8 | 0.4061 / 0.4055, 0.14% | 1601 / 3370 |

Every unit wrote all eight groups, each with its rise claim, and no point was out of reach or non-monotonic. Every playback at 50 ps in the grid jobs passed. The timestep check moved the critical charge by 0.07% to 0.20% (bound 2% less the 0.2% margin), one or two steps of its 0.1% bisection, and the halved runs took 1.9 to 4.2 times the time points of the full ones; at `tt_0p50v_25c` the halved strike on DFFHQNx1 ran with the longer recovery.

### Critical charge by corner (run AF)

The smallest and largest critical charge among the 16 groups, at the smallest and largest fall constant, from `reports/qcrit_<corner>.csv`.

| corner | at 10 ps: least | at 10 ps: most | at 60 ps: least | at 60 ps: most |
|---|---|---|---|---|
| `tt_0p70v_25c` | 0.690 fC, DFFHQNx1 MH 101 | 1.450 fC, DFFLQNx2 MS 010 | 1.539 fC, DFFHQNx1 MH 101 | 3.760 fC, DFFLQNx2 MS 010 |
| `ss_0p63v_m40c` | 0.547 fC, DFFHQNx1 MH 101 | 1.149 fC, DFFLQNx2 MS 101 | 1.136 fC, DFFHQNx1 MH 101 | 2.868 fC, DFFLQNx2 MS 010 |
| `ss_0p63v_125c` | 0.527 fC, DFFHQNx1 MH 101 | 1.124 fC, DFFLQNx2 MS 101 | 0.987 fC, DFFHQNx1 MH 101 | 2.532 fC, DFFLQNx2 MS 010 |
| `ff_0p77v_125c` | 0.857 fC, DFFHQNx1 MH 101 | 1.830 fC, DFFLQNx2 MS 010 | 2.017 fC, DFFHQNx1 MH 101 | 4.695 fC, DFFLQNx2 MS 010 |
| `tt_0p50v_25c` | 0.400 fC, DFFHQNx1 MH 101 | 0.900 fC, DFFLQNx2 MS 101 | 0.733 fC, DFFHQNx1 MH 101 | 2.050 fC, DFFLQNx2 MS 010 |

### Unseen points (run AG2)

Each committed group's model, read piecewise linear, against the critical charge found by direct bisection to 0.1% at 15, 25 and 50 ps, the search started from the model value. The error is the model's less the found value over the found value, so a positive error is a model that claims more charge than the cell needs. Bound 5% or 0.05 fC.

| corner | points | worst error | median of the errors' size | outside the bound |
|---|---|---|---|---|
| `tt_0p70v_25c` | 48 | +1.16% | 0.14% | 0 |
| `ss_0p63v_m40c` | 48 | +1.43% | 0.14% | 0 |
| `ss_0p63v_125c` | 48 | +2.12% | 0.20% | 0 |
| `ff_0p77v_125c` | 48 | +1.36% | 0.07% | 0 |
| `tt_0p50v_25c` | 48 | +1.43% | 0.20% | 0 |

By fall constant, the worst errors are +2.12% at 15 ps (DFFLQNx2 SS 101 at `ss_0p63v_125c`, 0.8912 fC modelled against 0.8726 fC found), +0.54% at 25 ps and +0.34% at 50 ps, with medians of 0.20%, 0.20% and 0.14%. 177 of the 240 errors are positive and 22 negative, because the charge bends downward between 10 and 20 ps, where the straight line lies above it; the other 41 read zero at the 0.1% width. Run AG, bisecting to 1% only, read most errors as zero (its medians were 0.00%), since a search started from the model value keeps the model as its upper end whenever the true value lies within 1% below it; and one of its jobs, DFFHQNx1's MH 010 at `tt_0p50v_25c`, ended with the output settled low and the node past half the supply, an error then and a longer recovery now (review Q12).

The hand calculation of `tests/test_strike.py` (a bare 1 fF capacitor read through a comparator at half the supply) gave 0.3509 and 0.3503 fC against 0.35 fC at 0.7 V, and 0.2506 and 0.2502 fC against 0.25 fC at 0.5 V, at 10 and 60 ps (bound 1%).

## Strike bench (runs AI to AQ)

The strike bench starts every strike from a snapshot of its held state at the largest load of the cell's index, reads the verdict at the struck node and its partner, and runs under step control with breakpoints over the pulse (the README, "The strike bench"). These runs chose its form, remade the ten flop units with it and measured it against the decks of commit 1562f12 ("today's decks" below).

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AI | an ad hoc script (not kept) that took a snapshot of DFFHQNx1 at `tt_0p70v_25c` with every node saved, loaded it into a strike deck with `.ic` and ran 100 ps without a pulse, with and without `uic` | this change before review | 1 | seconds | under 1 s a run |
| AJ | an ad hoc script (not kept) that bisected DFFHQNx1's MH and SH, both polarities, at 10 and 60 ps and 0.72 fF to 0.1%, with the largest step at 1 ps (fixed) and at 20 ps (step control) | this change before review, without breakpoints over the pulse or `abstol` | 8 | 2 min | per run below |
| AK | `python -m ocf --build build/remake rewrite --charge --corner <all five> --cell DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R --workers 6`, then `publish` at each corner | this change as committed, less the time-point limit of `pool.py`, which runs no strike differently | 6, with a helper's ngspice runs on two more | 3 min 52 s | 1,274 s of ngspice CPU in 5,469 strike runs (below) |
| AL | `python scripts/load_study.py --workers 7` | this change as committed, less the time-point limit | 7 | 67 s | 371 s of ngspice CPU in 104 bisections, the snapshots included |
| AM | `python scripts/strike_study.py --old-tree <checkout of 1562f12> --old-commit 1562f12 --workers 7` | today's decks of commit 1562f12 against this change | 7, with a helper's ngspice runs on two more | 28 min | per CI line below |
| AN | `python -m ocf --build build/unseen unseen --workers 7` on the committed units of run AK | this change as committed | 7 | 2 min 39 s | 861 s of ngspice CPU, the snapshots included (run AG2 took 31 min 57 s on 6 cores) |
| AP | an ad hoc script (not kept) that bisected every strike of both flops at `tt_0p70v_25c` to 0.1% at 10 and 60 ps at the largest load, with the snapshot waiting two and four settle windows after the data input turns | this change as committed, less the time-point limit | 8 | 2 min | not kept |
| AQ | an ad hoc script (not kept) that ran the unseen points of run AM at `tt_0p70v_25c` and 0.72 fF with the adopted decks three ways: as committed, with the snapshot timed as today's decks time their strike (1.5 settle windows of the smallest load), and with ngspice's default `abstol` | this change as committed, less the time-point limit | 8 | 1 min | not kept |

Run AI: with `uic`, the BSIM-CMG devices' own internal nodes, which `.ic` cannot name, started at 0 V; the struck node moved by 0.12 V in the first 5 ps and a stack node stayed 45 mV off for more than 20 ps. Without `uic`, the operating point held every named node at its `.ic` value, and every node started within 11 mV of the snapshot (the largest a device's internal node), the struck node within 0.06 mV (review B1).

Run AJ: step control agreed with the fixed 1 ps step within one step of the 0.1% bisection (0.068%) at every point, at 0.10 to 0.35 s a run against 0.19 to 1.66 s. On the bare capacitor of the hand calculation it then stepped over the 10 ps pulse (review B2), so the deck gained breakpoints every fifth of a fall constant over the pulse; a capacitor following the pulse's shape, tried first, made a strike at `ss_0p63v_m40c` run on with 1e-15 s steps, which `abstol` 1e-10 ends (review B3).

### Remade flop units (run AK)

Every unit was written whole: 80 groups of eight nodes and polarities per unit, each with its claim, every in-job playback passed, and no `qcrit:` row. The strike runs count the searches, the monotonicity strikes, the in-job playback and the timestep check's two bisections; the CPU time includes the unit's snapshots (four, and two more at the halved limits).

| corner | cell | strike runs | ngspice CPU (s) | of it snapshots (s) | timestep: charge as set / halved (fC), move | time points as set / halved | snapshot points as set / halved |
|---|---|---|---|---|---|---|---|
| `ff_0p77v_125c` | DFFHQNx1 | 552 | 117 | 3.4 | 0.85681 / 0.85681, 0.000% | 202 / 352 (pulse 128 / 246) | 373 / 622 |
| `ff_0p77v_125c` | DFFLQNx2 | 553 | 127 | 3.9 | 0.8845 / 0.8845, 0.000% | 203 / 357 (pulse 129 / 249) | 455 / 781 |
| `ss_0p63v_125c` | DFFHQNx1 | 547 | 117 | 4.0 | 0.527 / 0.527, 0.000% | 209 / 369 (pulse 124 / 237) | 547 / 953 |
| `ss_0p63v_125c` | DFFLQNx2 | 541 | 128 | 6.1 | 0.54514 / 0.54477, 0.068% | 211 / 373 (pulse 127 / 242) | 757 / 1390 |
| `ss_0p63v_m40c` | DFFHQNx1 | 547 | 132 | 4.1 | 0.54699 / 0.54699, 0.000% | 221 / 389 (pulse 127 / 242) | 557 / 978 |
| `ss_0p63v_m40c` | DFFLQNx2 | 543 | 138 | 6.3 | 0.55897 / 0.55859, 0.068% | 225 / 389 (pulse 129 / 240) | 775 / 1419 |
| `tt_0p50v_25c` | DFFHQNx1 | 538 | 122 | 4.1 | 0.39982 / 0.39982, 0.000% | 210 / 371 (pulse 125 / 237) | 534 / 947 |
| `tt_0p50v_25c` | DFFLQNx2 | 548 | 140 | 6.0 | 0.40858 / 0.4083, 0.068% | 207 / 372 (pulse 121 / 239) | 747 / 1374 |
| `tt_0p70v_25c` | DFFHQNx1 | 552 | 121 | 3.5 | 0.69181 / 0.69181, 0.000% | 203 / 358 (pulse 126 / 248) | 381 / 623 |
| `tt_0p70v_25c` | DFFLQNx2 | 548 | 133 | 4.1 | 0.71128 / 0.71128, 0.000% | 203 / 361 (pulse 126 / 249) | 456 / 778 |

Run AF made the same units with today's decks in 15,461 s of ngspice CPU over 5,655 strike runs, so the bench costs 12 times less per unit.

### Charges before and after (runs AF and AK)

Each group's charge of run AK (at the largest load) against run AF (today's decks at the smallest load), at the five fall constants. The slave node SH loses charge with the load, as the load study shows: -1.1% to -8.3%, the most at 10 ps and at the x2 cell. The other nodes moved by -1.1% to +2.2%, within one step of each run's 1% bisection added to the longer wait of the snapshot (run AQ).

| corner | SH, both flops, both polarities | MH, MS and SS |
|---|---|---|
| `tt_0p70v_25c` | -6.8% to -2.1% | +0.0% to +1.1% |
| `ss_0p63v_m40c` | -5.8% to -1.1% | +0.0% to +1.1% |
| `ss_0p63v_125c` | -8.3% to -2.7% | -1.1% to +1.1% |
| `ff_0p77v_125c` | -8.3% to -2.1% | -0.5% to +1.1% |
| `tt_0p50v_25c` | -5.3% to -1.1% | +0.0% to +2.2% |

### Load study (run AL)

`scripts/load_study.py` bisects every strike of both flops at `tt_0p70v_25c` to 0.1% at 10 and 60 ps with the smallest and the largest load, and at every load of the index where the two ends differ by more than the grid's 1% width. It writes every bisection to `reports/load_study.csv`. SH of both flops, and only SH, moved by more than 1% and was swept over the index. Its charge falls with the load and levels off at the largest loads, so its least is at the largest load everywhere:

| cell | SH 101, 10 ps | SH 010, 10 ps | SH 101, 60 ps | SH 010, 60 ps |
|---|---|---|---|---|
| DFFHQNx1 (0.72 to 46.08 fF) | 0.8166 to 0.77776 fC (-4.76%) | 0.90694 to 0.86731 fC (-4.37%) | 1.6924 to 1.6494 fC (-2.54%) | 2.0819 to 2.0331 fC (-2.34%) |
| DFFLQNx2 (1.44 to 92.16 fF) | 1.0511 to 0.97111 fC (-7.61%) | 1.1494 to 1.0669 fC (-7.18%) | 1.9681 to 1.886 fC (-4.17%) | 2.374 to 2.2826 fC (-3.85%) |

The master nodes moved by -0.67% to +0.14% between the two ends, and SS by 0.00% to +0.20%. Four rows have their least at the smallest load by more than one 0.1% step: DFFHQNx1's SS 101 at 10 ps (0.93816 fC at 0.72 fF, 0.94006 fC at 46.08 fF), and DFFLQNx2's MS 010 (1.4537 against 1.4557 fC), SS 101 (1.0321 against 1.0342 fC) and SS 010 (1.0476 against 1.049 fC), all at 10 ps. They stand in `signoff/pending` as `spec:qcrit-least-load`. Only `tt_0p70v_25c` was studied.

Run AP: a snapshot that waits four settle windows instead of two raised every charge by +0.07% to +0.27% and halved the largest mover (from 15 to 17 mV to 7 mV over the last settle window, a stack node between two off devices). The written values therefore lie up to 0.27% below those of the longer wait (review B4).

### Unseen points (run AN)

Each committed group's model against the critical charge found by direct bisection to 0.1% at 15, 25 and 50 ps at the group's own load, the search started from the model value; a positive error is a model that claims more charge than the cell needs. Bound 5% or 0.05 fC.

| corner | points | worst error | median of the errors' size | outside the bound |
|---|---|---|---|---|
| `tt_0p70v_25c` | 48 | +1.16% | 0.14% | 0 |
| `ss_0p63v_m40c` | 48 | +1.43% | 0.14% | 0 |
| `ss_0p63v_125c` | 48 | +1.84% | 0.14% | 0 |
| `ff_0p77v_125c` | 48 | +1.02% | 0.14% | 0 |
| `tt_0p50v_25c` | 48 | +1.71% | 0.20% | 0 |

By fall constant the worst errors are +1.84% at 15 ps (DFFLQNx2 SS 101 at `ss_0p63v_125c`, 0.8888 fC modelled against 0.8727 fC found), +0.68% at 25 ps and +0.34% at 50 ps, each with a median of 0.14%. 184 of the 240 errors are positive, 29 negative and 27 read zero at the 0.1% width; the straight line between 10 and 20 ps lies above a charge that bends downward there, as in run AG2.

### Speed study (run AM)

`scripts/strike_study.py` ran today's decks (a checkout of commit 1562f12) and then the adopted ones, each from an empty cache, on both flops at `tt_0p70v_25c` and `ss_0p63v_m40c`, and wrote `reports/strike_study.csv`. The CI lines are a unit's charge grid with its timestep check (and, for the adopted decks, its snapshots), the playback of its eight groups at 50 ps, and its claims; today's decks ran at today's load (the smallest), the adopted ones at the largest. A helper's ngspice runs used up to two more cores during the run.

| corner | cell | CI line | today's decks, CPU s | adopted decks, CPU s | adopted / today |
|---|---|---|---|---|---|
| `tt_0p70v_25c` | DFFHQNx1 | charge grid | 794 | 109 | 0.14 |
| `tt_0p70v_25c` | DFFHQNx1 | playback | 28 | 5 | 0.19 |
| `tt_0p70v_25c` | DFFHQNx1 | claims | 24 | 3 | 0.11 |
| `tt_0p70v_25c` | DFFLQNx2 | charge grid | 643 | 118 | 0.18 |
| `tt_0p70v_25c` | DFFLQNx2 | playback | 20 | 6 | 0.28 |
| `tt_0p70v_25c` | DFFLQNx2 | claims | 17 | 3 | 0.17 |
| `ss_0p63v_m40c` | DFFHQNx1 | charge grid | 2398 | 107 | 0.04 |
| `ss_0p63v_m40c` | DFFHQNx1 | playback | 86 | 6 | 0.07 |
| `ss_0p63v_m40c` | DFFHQNx1 | claims | 68 | 3 | 0.04 |
| `ss_0p63v_m40c` | DFFLQNx2 | charge grid | 1972 | 119 | 0.06 |
| `ss_0p63v_m40c` | DFFLQNx2 | playback | 59 | 7 | 0.12 |
| `ss_0p63v_m40c` | DFFLQNx2 | claims | 54 | 3 | 0.06 |

Every line costs at most 0.28 of today's, below the goal of a half and the aim of a third. Wall time on 7 workers: today's decks 968 s for the grids, 65 s for playback and claims and 495 s for the unseen points, the adopted ones 90, 10 and 41 s.

Both sides then found the critical charge of the same committed groups at 15 and 50 ps by direct bisection to 0.1%, at the same load (the smallest, where today's decks found the committed values): 64 points. The adopted decks read +0.20% to +1.09% higher (median +0.48%), and 32 points lie more than 0.5% above, so the script exits 1. Run AQ names the reason: with the snapshot timed as today's decks time their strike, the adopted decks agree with today's within -0.14% to +0.05% (median -0.05%) at all 32 points of `tt_0p70v_25c`, and ngspice's default `abstol` changes no point. The difference is the longer wait before the strike, over which stack nodes between off devices settle further (run AP), not the snapshot, the verdict or the step control.

## Time-point limit (run AR)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AR | `python scripts/point_study.py` (every clock-to-output and combinational deck of every unit of the cell list and corner specs), then `python -m ocf stale`, `python -m ocf pushout` (every cell at `tt_0p70v_25c` from `lib/`) and `python -m ocf paths` (every corner), and the records of runs AM, AN, AT and AU | this change, with the limit at 200,000 for the first four and 20,000 for AT and AU | 6 to 8 | 6 min 33 s, 2 min 12 s, 1 min and 26 s | 2,215 s user for the point study |

The largest count of accepted time points in one analysis, by kind of deck (each pool's record `reports/time_points.jsonl`):

| kind of deck | largest count | job |
|---|---|---|
| constraint trials | 4111 | SDFHx1 at `tt_0p70v_25c`, SE hold of the falling edge with D low and SI high, at 46.08 fF (run AT); the full rows of DLLx2 and SDFHx1 at `ss_0p63v_m40c` (run AU) stayed below it |
| push-out check | 3168 | SDFHx1 at `tt_0p70v_25c`, D hold of the rising edge |
| capacitance | 2879 | DFFHQNx1 at `ss_0p63v_125c`, CLK, and SDFHx1 at `ss_0p63v_m40c`, SE (run AU) |
| clock-to-output | 2447 | DLLx2 at `ss_0p63v_m40c`, clock slew 160 ps |
| timed path | 2156 | `gate_dffl_sdfh` at `tt_0p70v_25c` |
| D to Q, CLK to GCLK | 1882 | DLLx2 at `ss_0p63v_m40c`, slew 160 ps |
| snapshot | 1474 | DFFLQNx2 at `ss_0p63v_m40c`, halved limits |
| strikes (timestep, unseen, grid, playback, claims) | 428, 299, 286, 234 and 221 | DFFLQNx2 and DFFHQNx1 at `ss_0p63v_m40c` and `tt_0p50v_25c` |

The limit is 20,000, about five times the largest count. The constraint rows of a full characterisation were run only for DLLx2 and SDFHx1 at `ss_0p63v_m40c` (run AU). The limit bounds a run that has lost its way; a slow run can stay under it, as DLLx2's crawling trials did with 3,745 points in 16.5 s (run AS).

## Slow trials at `ss_0p63v_m40c` (run AS)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AS | ad hoc scripts (not kept) that filled single trials of DLLx2's and SDFHx1's constraint rows at `ss_0p63v_m40c` with the project's code, ran them with and without ngspice options, at most two at a time and each stopped at 600 s, and ran one full row of each through `row_deck` and `measure_row` | this change before the per-cell options | 2 | about 40 min | not kept |

The trials of DLLx2 that capture 0 share a quiet stretch with CLK low before the measured edge. In one (hold of the rising data edge, clock slew 80 ps) ngspice took 3,067 of its 3,745 time points between 1,720 and 1,824 ps, with a median step of 1.2 fs and the smallest 1.9e-17 s, against 9 points at a 10 ps median for a trial that captures 1; it cost 16.5 s and 119,389 Newton iterations against 0.4 s. Three quarters of those steps were exactly twice the one before and the rest a quarter, a 32nd or a 256th of it: the step doubles until Newton fails and is then cut, and about 1,020 failed solutions of 100 iterations each made up 86% of the iterations. The truncation error never limited the step. At -40 C the supply and input currents are a few pA and move by 1 to 7 pA from step to step, the size of ngspice's default `abstol` (1 pA). The node that drifts is pu1 (extracted `N_13_1`, 0.199 V falling to 0.1876 V), between MM3 (gate D, off) and MM1 (gate clkb); pd2 (`N_11_1`, 0.1636 V) sits between two off devices. In SDFHx1's SE row at clock slew 80 ps the trial at 59.585048011 ps was still running at 600 s, and a copy cut at 2.3 ns took 124 s with 8,687 points between 2.2 and 2.3 ns (median step 1.15 fs); the floating nodes there are net0167 and net0141 of the scan input stage.

| option | DLLx2 crawling trial, CPU s / points / iterations | 29 DLLx2 capture-0 trials: CPU s, largest delay change | SDFHx1 crawling trial, CPU s | 20 SDFHx1 trials: largest delay change, changed verdicts |
|---|---|---|---|---|
| none | 16.5 / 3,745 / 119,389 | 581 | over 600 (stopped) | one ran 81 s |
| `abstol=1e-11` | 0.27 / 527 / 1,788 | 11.2, 0.015 ps | 0.77 | 0.003 ps, none |
| `abstol=1e-10` | 0.26 / 521 / 1,721 | 11.2, 0.012 ps | 0.84 | 0.368 ps, none |
| `vntol=1e-4` | 1.00 / 622 / 5,710 | 33.3, 0.020 ps | 2.4 | 0.015 ps, none |
| `rshunt=1e12` | 0.95 / 624 / 6,014 | 37.4, 0.004 ps | 1.9 | 0.033 ps, none; one trial took 43 s |
| Gear, `maxord=2` | 1.08 / 778 / 7,744 | 45.2, 0.070 ps | not run | 0.037 ps; two trials stopped at 300 s |
| `trtol=7` | 0.16 / 319 / 1,022 | 6.8, 0.41 ps | 0.49 | 1.81 ps, three |
| `chgtol=1e-16` | 0.13 / 259 / 804 | 4.8, 0.35 ps | 0.38 | 0.31 ps, two |

`abstol=1e-11` was adopted as DLLx2's and SDFHx1's `options` at `ss_0p63v_m40c` in `cells.toml`, which every deck of those cells there sets; the capacitance, snapshot and strike decks set their own `abstol` of 1e-10 after it, which wins. In the full DLLx2 row all four values stayed the same and the references moved by at most 0.015 ps, while its CPU time fell from 969 s to 17.9 s. Two committed SDFHx1 columns at clock slew 80 ps came out the same to 1e-4 ps. Normal trials moved by at most 0.003 ps, and the clock-to-output and D-to-Q decks at slews 80 and 320 ps by at most 0.041 ps (0.036%).

## DLLx2 and SDFHx1 at `ss_0p63v_m40c` (runs AU and AV)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AV | `signoff run signoff/ocf.toml --only liberty,logic,arcs -v` under `taskset -c 2-7`, on the libraries merged from `lib/` after run AU | this change | 6 | 2 min 35 s | 746 s user |
| AU | `python -m ocf --build build/finish characterise --corner ss_0p63v_m40c --cell DLLx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R --workers 6` under `taskset -c 2-7`, then `publish` and `misses --write` | this change, with `abstol=1e-11` set by every deck of both cells at that corner (the capacitance deck's own 1e-10 after it) | 6 | 8 min 59 s | DLLx2 347 s of ngspice CPU (283 s constraints, 11.36 runs a point), SDFHx1 2,778 s (2,669 s constraints, 11.45 runs a point) |

In run AV DLLx2 at `ss_0p63v_m40c` passed all 26 of its liberty, logic and arcs items, its four setup and hold items among them (for example its setup of the falling edge: 36.87 ps written at clock slew 5 ps and data slew 80 ps, the cell working at 38.97 ps and disturbed at 25.81 ps), and liberty, logic and arcs failed only on the `tool:` rows of DFFLQNx2, ICGx2 and SDFHx1 there.

Both units were written whole, with no miss: DLLx2 at `ss_0p63v_m40c` for the first time, and SDFHx1 with the row `SE_D1_SI0_setup_rising_fall_constraint` that run W could not finish. The trial of that row at 59.585 ps, which ran over 40 minutes in run W, took under a second. Against the committed SDFHx1 unit of run W, bisected from the same starts, 238 of the 240 constraint values are the same, and two moved by 0.43 ps, less than one 0.5 ps step: D's setup of the falling edge at data and clock slew 320 ps (3.0007 to 2.5721 ps) and SE's hold of the rising edge with D low and SI high at 80 ps (-14.5747 to -14.146 ps). The clock-to-output tables moved by at most 0.029% (a fall transition, 73.7384 to 73.7171 ps) and the capacitances not at all, since the capacitance deck sets its own `abstol` of 1e-10 after the cell's.

## Load of the constraint trials (run AT)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AT | `python scripts/constraint_load_study.py --workers 6` under `taskset -c 2-7` | this change | 6 | 3 min 23 s | 1,021 s user |

Constraint trials drive the smallest load of the cell's delay index, and the written tables hold for that load. `scripts/constraint_load_study.py` bisects one grid point (data and clock slew 20 ps) of every constraint table at `tt_0p70v_25c` with the smallest and with the largest load, each from a start of 0 ps, and writes `reports/constraint_load.csv`:

| cell | table | smallest load (ps) | largest load (ps) | change (ps) |
|---|---|---|---|---|
| DFFHQNx1 | D_setup_rising_rise_constraint | 9.6875 | 7.8125 | -1.88 |
| DFFHQNx1 | D_setup_rising_fall_constraint | 1.25 | -2.1875 | -3.44 |
| DFFHQNx1 | D_hold_rising_rise_constraint | -4.375 | -5.0 | -0.62 |
| DFFHQNx1 | D_hold_rising_fall_constraint | 12.5 | 9.6875 | -2.81 |
| DFFLQNx2 | D_setup_falling_rise_constraint | -4.375 | -6.25 | -1.88 |
| DFFLQNx2 | D_setup_falling_fall_constraint | 9.6875 | 8.75 | -0.94 |
| DFFLQNx2 | D_hold_falling_rise_constraint | 12.5 | 10.9375 | -1.56 |
| DFFLQNx2 | D_hold_falling_fall_constraint | -4.375 | -5.0 | -0.62 |
| DHLx1 | D_setup_falling_rise_constraint | -0.9375 | -1.5625 | -0.62 |
| DHLx1 | D_setup_falling_fall_constraint | 14.0625 | 15.3125 | +1.25 |
| DHLx1 | D_hold_falling_rise_constraint | 4.6875 | 2.8125 | -1.88 |
| DHLx1 | D_hold_falling_fall_constraint | -8.125 | -12.1875 | -4.06 |
| DLLx2 | D_setup_rising_rise_constraint | 15.0 | 16.5625 | +1.56 |
| DLLx2 | D_setup_rising_fall_constraint | 9.0625 | 10.625 | +1.56 |
| DLLx2 | D_hold_rising_rise_constraint | -10.0 | -13.125 | -3.12 |
| DLLx2 | D_hold_rising_fall_constraint | -1.25 | -4.6875 | -3.44 |
| ICGx2 | ENA_setup_rising_rise_constraint | 44.6875 | 39.375 | -5.31 |
| ICGx2 | ENA_setup_rising_fall_constraint | 34.375 | 34.6875 | +0.31 |
| ICGx2 | ENA_hold_rising_rise_constraint | -36.5625 | -36.875 | -0.31 |
| ICGx2 | ENA_hold_rising_fall_constraint | -24.375 | -30.3125 | -5.94 |
| ICGx2 | SE_setup_rising_rise_constraint | 45.3125 | 39.6875 | -5.62 |
| ICGx2 | SE_setup_rising_fall_constraint | 34.375 | 34.6875 | +0.31 |
| ICGx2 | SE_hold_rising_rise_constraint | -37.1875 | -37.5 | -0.31 |
| ICGx2 | SE_hold_rising_fall_constraint | -24.375 | -30.625 | -6.25 |
| SDFHx1 | D_setup_rising_rise_constraint | 21.25 | 17.5 | -3.75 |
| SDFHx1 | D_setup_rising_fall_constraint | 9.0625 | 5.625 | -3.44 |
| SDFHx1 | D_hold_rising_rise_constraint | -12.5 | -13.4375 | -0.94 |
| SDFHx1 | D_hold_rising_fall_constraint | 4.375 | 1.875 | -2.50 |
| SDFHx1 | SI_setup_rising_rise_constraint | 16.25 | 13.4375 | -2.81 |
| SDFHx1 | SI_setup_rising_fall_constraint | 6.875 | 3.4375 | -3.44 |
| SDFHx1 | SI_hold_rising_rise_constraint | -8.75 | -9.6875 | -0.94 |
| SDFHx1 | SI_hold_rising_fall_constraint | 6.5625 | 3.75 | -2.81 |
| SDFHx1 | SE_D0_SI1_setup_rising_rise_constraint | 16.25 | 13.4375 | -2.81 |
| SDFHx1 | SE_D0_SI1_setup_rising_fall_constraint | 10.3125 | 5.0 | -5.31 |
| SDFHx1 | SE_D0_SI1_hold_rising_rise_constraint | -8.75 | -9.6875 | -0.94 |
| SDFHx1 | SE_D0_SI1_hold_rising_fall_constraint | 7.5 | 4.6875 | -2.81 |
| SDFHx1 | SE_D1_SI0_setup_rising_rise_constraint | 27.1875 | 22.5 | -4.69 |
| SDFHx1 | SE_D1_SI0_setup_rising_fall_constraint | 37.8125 | 34.375 | -3.44 |
| SDFHx1 | SE_D1_SI0_hold_rising_rise_constraint | -8.125 | -11.875 | -3.75 |
| SDFHx1 | SE_D1_SI0_hold_rising_fall_constraint | -29.0625 | -30.0 | -0.94 |

From the smallest load to the largest, the values moved by -6.25 to +1.56 ps. Most fall, because the push-out criterion's reference delay grows with the load and allows the later capture. DHLx1's setup of the falling edge and DLLx2's setup of both edges rise by 1.25 to 1.56 ps, and ICGx2's setup of the falling ENA and SE edges and hold of the rising ones move by +0.31 and -0.31 ps, so a cell driving a large load can need up to 1.56 ps more setup than its table gives.

## Side states of SDFHx1 and the critical charge of every cell (runs AX to BE)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| AX | `python -m ocf --build build/side characterise --cell SDFHx1_ASAP7_75t_R --workers 6`, then `misses --write` and `publish` of four corners | this change, before the strike spec named the scan flop's nodes and before `ocf_when`; SDFHx1 with its six constrained entries | 6 | 51 min 36 s, beside other work on 2 cores | ngspice CPU 3,587 s at `tt_0p70v_25c`, 3,409 s at `ss_0p63v_m40c`, 3,261 s at `ss_0p63v_125c`, 3,007 s at `ff_0p77v_125c`, 4,106 s at `tt_0p50v_25c` (not kept, see below) |
| AX2 | `python -m ocf --build build/side2 characterise --cell SDFHx1_ASAP7_75t_R --corner tt_0p50v_25c --workers 7`, then `misses --write` and `publish` | this change, with the cell's option `abstol=1e-11` at `tt_0p50v_25c` | 7 | 10 min 34 s | 4,288 s of ngspice CPU, of which 341 s the critical charge (1,038 strike runs) |
| AY | `python -m ocf --build build/q17 rewrite --charge --corner <all five> --cell DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R ICGx2_ASAP7_75t_R --workers 2`, then `misses --write` and `publish` | this change, ICGx2's strikes still without `held` | 2 | 5 min 39 s | 664 s of ngspice CPU in 4,360 strike runs, 32 s of it the snapshots |
| AZ | the same for ICGx2 alone, in `build/q17b` | this change, ICGx2's strikes with `held = {SE = 0}` | 2 | 2 min 36 s | 288 s |
| BA | the same for SDFHx1 at the four corners of run AX, in `build/q17c` | this change | 8 | 2 min 16 s | 968 s in 4,228 strike runs |
| BB | `python -m ocf --build build/unseen unseen --workers 8` on the committed units | this change | 8 | 1 min 55 s | 830 s user |
| BC | `python -m ocf merge` of every corner from `lib/`, then `signoff run signoff/ocf.toml --only liberty,logic,arcs -v` | this change | 8 | 3 min 9 s | 965 s user |
| BD | `python -m ocf nodemap --cell DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R` | this change | 1 | seconds | |
| BE | `python scripts/load_study.py --workers 8` | this change | 8 | 1 min 38 s | 691 s of ngspice CPU in 296 bisections |

### SDFHx1 at both levels of the other scan input (runs AX and AX2)

SDFHx1 now measures D with SE low and SI low and high, SI with SE high and D low and high, and SE twice, 24 constraint tables a corner against 16, each group with its `when` and the `sdf_cond` of the kit's library. At the four corners of run AX every value of the 16 tables of the earlier unit (run W) and of the clock-to-output tables came out the same, 452 of 452, since their decks did not change. The new tables differ from their siblings by up to 13 ps, the largest move of each table from the other level of the free scan input:

| corner | D setup, fall, SI high against low | SI setup, fall, D high against low | SI hold, fall |
|---|---|---|---|
| `tt_0p70v_25c` | +5.62 ps (10.31 to 15.94) | +10.31 ps (50.31 to 60.62) | -5.31 ps |
| `ss_0p63v_m40c` | +7.29 ps (12.00 to 19.29) | +11.57 ps (80.16 to 91.74) | -4.29 ps |
| `ss_0p63v_125c` | +9.00 ps (19.72 to 28.72) | +13.29 ps (56.16 to 69.44) | -6.43 ps |
| `ff_0p77v_125c` | +4.69 ps (9.69 to 14.38) | +10.62 ps (33.44 to 44.06) | -7.81 ps |

At `tt_0p50v_25c`, run AX left out `SE_D1_SI0_setup_rising_fall_constraint`: two of its trials (clock slew 20 ps at 164.211 ps, and 320 ps at 69.4575 ps) passed the limit of 20,000 accepted time points. It is the row that crawled at `ss_0p63v_m40c` in run W, and the committed unit of run W had been made before the limit existed. With `abstol=1e-11` at that corner as well (run AX2), the unit was written whole. Against run W's unit, bisected from the same starts, 271 of 452 values are equal, four constraint values moved by at most 0.43 ps (less than the 0.5 ps step), the delays and slews by at most 0.034% (a fall transition, 104.721 to 104.685 ps) and the capacitances not at all, since the capacitance deck keeps its own `abstol`.

In run BC signoff's 96 setup and hold items of SDFHx1 at `tt_0p70v_25c`, `ss_0p63v_125c`, `ff_0p77v_125c` and `tt_0p50v_25c`, one grid point of each of the 24 tables, all passed (for example SI's setup with D high and SE high, falling, at `tt_0p70v_25c`: 9.688 ps written, the cell working at 11.69 ps and disturbed at 4.635 ps). Liberty, logic and arcs failed only on the `tool:` rows of DFFLQNx2, ICGx2 and SDFHx1 at `ss_0p63v_m40c`, where the tightness check of `python -m ocf stale` stands in for all 24 tables.

### Strike sites of the four cells (run BD)

| cell | node | 101 (NMOS) | 010 (PMOS) | partner |
|---|---|---|---|---|
| DHLx1 | MH | MM4, nfin 3, at N_M3_d | MM1, nfin 3, at N_M11_d | net088 |
| DHLx1 | net088 | MM6, nfin 1, at N_M6_d | MM7, nfin 1, at N_M14_d | MH |
| DLLx2 | MH | MM4, nfin 3, at N_M3_d | MM1, nfin 3, at N_M12_d | net085 |
| DLLx2 | net085 | MM6, nfin 1, at N_M6_d | MM7, nfin 1, at N_M15_d | MH |
| ICGx2 | MH | MM4, nfin 3, at N_M3_d | MM1, nfin 3, at N_M17_d | MS |
| ICGx2 | MS | MM6, nfin 1, at N_M6_d | MM7, nfin 1, at N_M20_d | MH |
| SDFHx1 | MH | MM4, nfin 3, at N_M6_d | MM1, nfin 3, at N_M22_d | MS |
| SDFHx1 | MS | MM6, nfin 1, at N_M9_d | MM7, nfin 1, at N_M25_d | MH |
| SDFHx1 | SH | MM12, nfin 1, at N_M10_d | MM13, nfin 1, at N_M26_d | SS |
| SDFHx1 | SS | MM14, nfin 1, at N_M13_d | MM15, nfin 1, at N_M29_d | SH |

### Critical charge (runs AY, AZ, AX2 and BA)

Every group of the four cells was written at every corner: 4 for each latch and for the clock gate, 16 for the scan flop (8 with SE low, 8 with SE high), 140 groups in all, with no miss. The timestep check, on MH 101 of each cell (with SE low for ICGx2 and SDFHx1) at each corner, moved the charge by 0.000% or 0.068% (one step of the 0.1% bisection), and the halved run took more time points in every case (for example DHLx1 at `tt_0p70v_25c`: 182 and 329 in the run, 126 and 250 in the pulse). Run AZ gave ICGx2's groups the values of run AY to every digit, under their new names. The scan flop's two modes gave the same written charge in 199 of 200 values (39 of 40 pairs of groups), the latches being opaque to the scan mux; the one value apart is SS 010 at 30 ps at `ff_0p77v_125c` (2.248 fC with SE low, 2.2359 fC with SE high, -0.54%).

### Unseen points (run BB)

Direct bisection to 0.1% at 15, 25 and 50 ps against every written model, 660 points over the six cells: none outside the tolerance and none not found.

| cell | `tt_0p70v_25c` | `ss_0p63v_m40c` | `ss_0p63v_125c` | `ff_0p77v_125c` | `tt_0p50v_25c` |
|---|---|---|---|---|---|
| DFFHQNx1 | +0.75%, 0.14% | +1.02%, 0.14% | +1.16%, 0.17% | +0.82%, 0.14% | +1.36%, 0.20% |
| DFFLQNx2 | +1.16%, 0.14% | +1.43%, 0.14% | +1.84%, 0.14% | +1.02%, 0.14% | +1.71%, 0.20% |
| DHLx1 | +0.68%, 0.20% | +0.95%, 0.17% | +1.16%, 0.17% | +0.75%, 0.10% | +1.23%, 0.20% |
| DLLx2 | +1.29%, 0.20% | +1.50%, 0.17% | +3.37%, 0.27% | +1.43%, 0.14% | +1.43%, 0.20% |
| ICGx2 | +1.09%, 0.20% | +1.29%, 0.17% | +1.91%, 0.34% | +1.02%, 0.20% | +1.43%, 0.24% |
| SDFHx1 | +0.82%, 0.14% | +1.16%, 0.14% | +1.23%, 0.20% | +0.82%, 0.07% | +1.29%, 0.14% |

Each cell gives the worst error of the written model and the median of the errors' size. Every worst lies at 15 ps, in the first interval, where the charge bends most: SS 101 of the flops, net088 101 of DHLx1, net085 of DLLx2 (101, and 010 at `tt_0p70v_25c`), MS 101 of ICGx2 and SS 101 with SE low of SDFHx1.

### Load study of every cell (run BE)

Run BE struck every node of the six cells at `tt_0p70v_25c` at 10 and 60 ps with the smallest and the largest load, and over the whole index for the twelve strikes that moved by more than 1%. The flops gave run AL's values to every digit, with the same four groups whose least lies at the smallest load. Eight more do: net088 101 of DHLx1, net085 101 and 010 of DLLx2, MH 010 of ICGx2, and SS 101 and 010 of SDFHx1 in both modes, all at 10 ps and 0.14% to 0.20% below the largest load's value. They stand with their values in the row `spec:qcrit-least-load` of `signoff/pending`.

### Second simulation of a latch

`tests/test_second_strike.py` strikes DHLx1's MH, 101, at `tt_0p70v_25c` and 20 ps in a deck of its own (`tests/cases/dhlx1_mh_strike.sp`) with the written 1.0196 fC plus and minus 3%. With 1.0502 fC MH ended at 7.5e-5 V and net088 at 0.700 V (an upset), with 0.98901 fC they stayed at 0.700 V and 3.2e-6 V. A scratch bisection with the same deck, not kept, put its own threshold between 1.0151 and 1.0162 fC, 0.3% to 0.4% below the written value.

## Strike-window profiles (runs BF, BH and BI)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| BF | `python -m ocf --build build/wtest rewrite --charge --corner tt_0p70v_25c --cell DFFHQNx1_ASAP7_75t_R --workers 6`, twice, and ad hoc scripts (not kept) that ran single profiles of DFFHQNx1, DHLx1 and ICGx2 through `window.window_deck` and `pool.run` | the first window bench of this change: the edge 220 ps into the run, every reference on the edge bench, then a search ceiling of 50 fC and later of eight times the reference | 4 to 6 | 2 min 41 s and 2 min 29 s for the unit | 865 s and 800 s of ngspice CPU for the unit |
| BH | `python -m ocf --build build/wfull rewrite --charge --corner <all five> --cell <all six> --workers 8`, then `misses --write` and `publish` of every corner | this change as committed | 8 | 42 min 7 s | 15,781 s of ngspice CPU in the window jobs, 3,074 s in the grids and timestep checks (per corner below) |
| BI | `python -m ocf --build build/wcheck window-check --corner <all five> --workers 8`, then `python -m ocf window-plot` | this change as committed | 8 | 6 s | 26 s user |

Run BF found what shaped the bench (rows G1 to G4 of `doc/design_review.rst`): the clock edge alone moved DFFHQNx1's MH by +0.9 mV toward its rail 10 ps after the edge, before the strike's own move; ICGx2's MH stood at 0.774 V at a strike on the edge; SH 101's reference struck before the active edge was out of reach up to 50 fC, since the slave opened within its run; and strikes on open latches near 20 fC stopped ngspice with "timestep too small" (DFFHQNx1's MS 010 from -60 to -20 ps) while SS 101 at four times 4.7 fC did not upset. Its second run, with the ceiling, wrote all twelve profiles of the unit.

Run BH wrote all 340 profiles of the 30 units, with no miss: per corner 68 profiles (12 for each of the two flops, 8 for each latch, 4 for the clock gate, 24 for the scan flop). The grids ran again with the clock saved in every strike deck and reproduced every committed critical charge to the digit (every `lib/` file unchanged, every CSV row unchanged but for the hash of its deck).

| corner | window CPU | grid and timestep CPU | profiles with a window | clipped | widest window |
|---|---|---|---|---|---|
| `tt_0p70v_25c` | 2,942 s | 547 s | 21 of 68 | 0 | 59.5 ps, SDFHx1 SH 101 with SE low, inactive edge |
| `ss_0p63v_m40c` | 2,799 s | 561 s | 21 | 4 | 72.9 ps, DFFHQNx1 SH 101, inactive edge |
| `ss_0p63v_125c` | 3,352 s | 686 s | 22 | 8 | 75.2 ps, SDFHx1 SH 101 with SE high, inactive edge (clipped) |
| `ff_0p77v_125c` | 3,216 s | 617 s | 21 | 0 | 49.3 ps, SDFHx1 SH 101 with SE high, inactive edge |
| `tt_0p50v_25c` | 3,472 s | 663 s | 21 | 13 | 76.9 ps, SDFHx1 SH 101 with SE low, inactive edge (clipped) |

The widest window of each cell at `tt_0p70v_25c`: DFFHQNx1 57.4 ps (SH 101, inactive edge), DFFLQNx2 34.7 ps (SH 010, inactive), DHLx1 18.5 ps (MH 101, closing edge), DLLx2 17.4 ps (MH 010, closing edge), ICGx2 36.9 ps (MS 010 with SE low, active edge, where its latch closes), SDFHx1 59.5 ps (SH 101 with SE low, inactive). Every slave profile around the active edge and every latch profile around its opening edge has width zero: there the opening latch rewrites the strike, as rows S3 and H1 say, and the `inactive` profiles carry the window. A clipped width reaches the sweep's end at -60 or +60 ps; all of them lie at the slow corners.

In run BI the direct strikes passed at every profile struck: at `tt_0p70v_25c` DFFHQNx1's SH 101 (0.49351 fC at its smallest, reference 0.77776 fC), DFFLQNx2's SH 010 (0.76938 and 1.0705 fC) and SDFHx1's SH 101 with SE low (0.50981 and 0.79479 fC), all around the inactive edge, and DFFHQNx1's SH 101 at `ss_0p63v_m40c` (0.38888 fC), `ss_0p63v_125c` (0.37645 fC), `ff_0p77v_125c` (0.64348 fC) and `tt_0p50v_25c` (0.29825 fC): each value plus 5% or 0.05 fC upset and minus it did not, and so at each reference. `python -m ocf window-plot` drew the six cells' profiles at `tt_0p70v_25c` under `build/window/`.

## A corner of your own, as the README's Getting started runs it (run BK)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| BK | in a fresh clone with an empty HOME, under `taskset -c 2-7`: `make venv && make corner SPEC=../my_corner.toml CELLS=DFFHQNx1_ASAP7_75t_R WORKERS=6`, the spec file holding `tt_0p60v_85c` (tt, 0.60 V, 85 C), which the kit does not ship | commit 234095b | 6 | 3 min 28 s, of which `make venv` 29 s | 901 s of ngspice CPU for the unit (timing, capacitance, constraints, critical charge, timestep check and twelve window profiles) |

The unit was written whole, with no miss, so `build/corner/pending` holds its header alone. Playback and the claim tests passed in all 16 jobs, and the unseen points at 15, 25 and 50 ps gave a worst error of +1.16% and a median of 0.14% over 24 points. `git status` in the clone showed no change after the run. The progress lines gave the time elapsed and an estimate of the time left from the second deck on, and the last line where the files are.

## Setup and hold between grid points (runs BL to BO and BQ)

| run | command | source | cores | wall time | CPU time |
|---|---|---|---|---|---|
| BL | `python -m ocf --build build/between_old between --corner tt_0p70v_25c --workers 8`, then the same for the four product corners | this change's check (an earlier form of its command, with the same row jobs) on the committed 4x4 libraries of commit 89fb660 | 8 | 2 min 23 s and 7 min 57 s | 17 min 23 s and 60 min 30 s user |
| BM | `python scripts/grid_study.py --workers 8` on the eight tables below | this change before the index changed | 8 | 3 min 33 s | 25 min 41 s user |
| BN | `taskset -c 1-7 python -m ocf --build build/rebuild rewrite --constraints --corner <all five> --cell <all six> --workers 7`, then `misses --write` and `publish` of every corner | this change as committed | 7, and 8 for the second pass | 112 min 53 s, then 17 s | 766 min 57 s user; 41,608 s of ngspice CPU in the 8,640 table points and 4,986 s in the 960 check points |
| BO | with SDFHx1's `options` at `ss_0p63v_m40c` set to `abstol=1e-10` in a copy of `cells.toml`, `taskset -c 2-7 python -m ocf --build build/sdfh_m40c characterise --corner ss_0p63v_m40c --cell SDFHx1_ASAP7_75t_R --workers 6` | this change, but for that option | 6 | 21 min 14 s | 7,364 s of ngspice CPU (not kept) |
| BQ | `python -m ocf --build build/rebuild rewrite --constraints --corner ss_0p63v_m40c --cell SDFHx1_ASAP7_75t_R --workers 7`, then `misses --write` and `publish` of that corner | commit f03210d, whose rule also ran again a trial stopped with its time step too small and another failure beside it; the one trial run again had no other failure | 7 | 17 min 21 s | 116 min 10 s user; 6,204 s of ngspice CPU in the 864 table points and 794 s in the 96 check points |

### The check on the 4x4 index (run BL)

Every setup and hold table of the six cells at every corner, bisected at data and clock slews of 40 and 160 ps (the geometric middles of the middle and the last interval of 5, 20, 80 and 320 ps) and compared with the table read bilinearly. The bound is 5% of the bisection or 2 ps, whichever is larger. The worst is the point farthest outside its bound.

| corner | points | outside the bound at (40, 40), (40, 160), (160, 40), (160, 160) | worst error (bound) | at | median of the errors' size |
|---|---|---|---|---|---|
| `tt_0p70v_25c` | 192 | 28: 0, 18, 1, 9 | -3.47 ps (2.00 ps) | DFFLQNx2 D `hold_falling` `rise_constraint` at (160, 160), 30.28 ps read against 33.75 ps bisected | 0.80 ps |
| `ss_0p63v_m40c` | 192 | 43: 0, 22, 17, 4 | +4.00 ps (2.00 ps) | DHLx1 D `setup_falling` `rise_constraint` at (40, 160), -32.01 ps against -36.01 ps | 1.33 ps |
| `ss_0p63v_125c` | 192 | 40: 0, 20, 11, 9 | -4.33 ps (2.00 ps) | DFFLQNx2 D `hold_falling` `rise_constraint` at (160, 160), 35.53 ps against 39.87 ps | 1.00 ps |
| `ff_0p77v_125c` | 192 | 19: 0, 9, 0, 10 | +4.31 ps (2.95 ps) | ICGx2 ENA `hold_rising` `rise_constraint` at (160, 160), -54.76 ps against -59.06 ps | 0.64 ps |
| `tt_0p50v_25c` | 192 | 54: 3, 29, 13, 9 | +7.24 ps (3.07 ps) | DHLx1 D `setup_falling` `fall_constraint` at (160, 160), 68.55 ps against 61.31 ps | 1.71 ps |

184 of the 960 points lay outside the bound, every one of them but three with a slew of 160 ps, in the last interval of one axis or both. The three at (40, 40) lay at `tt_0p50v_25c` (DHLx1 D setup, fall, +2.91 ps; DFFHQNx1 D hold, fall, +2.48 ps; DLLx2 D setup, rise, +2.33 ps). The points of the issue's table came out the same (for example ICGx2 ENA setup, rise, at `tt_0p70v_25c`: 91.60 ps read against 97.19 ps bisected).

### Grid study (run BM)

`python scripts/grid_study.py` bisects tables on a dense grid of data and clock slews (20, 40, 56.6, 80, 160, 226.3 and 320 ps, each row carried on from the point before as the table rows are) and reads each candidate index, made of those values, at its own check points. Of the eight tables that run BL found farthest outside the bound, at 32 check points per index:

| index (ps) | points outside the bound | farthest (error, bound) |
|---|---|---|
| 5, 20, 80, 320 | 15 of 32 | DHLx1 D setup, fall, `tt_0p50v_25c`, at (160, 160): +7.24 ps (3.07 ps) |
| 5, 20, 80, 160, 320 | 3 of 32 | the three points at (40, 40) of run BL, +2.91, +2.48 and +2.33 ps (2.00 ps) |
| 5, 20, 40, 80, 160, 320 | 0 of 32 | DHLx1 D setup, fall, `tt_0p50v_25c`, at (226.3, 226.3): +2.35 ps (3.52 ps); SDFHx1 SE hold, rise, with D high and SI low, `tt_0p50v_25c`, at (56.6, 226.3): -1.55 ps (2.40 ps) |

The tables are DHLx1 D setup, fall, and DLLx2 D setup, rise, DFFHQNx1 D hold, fall, and SDFHx1 D hold, fall (SE and SI low) and SE hold, rise (D high, SI low), all at `tt_0p50v_25c`; DFFLQNx2 D hold, rise, at `ss_0p63v_125c`; ICGx2 ENA hold, rise, at `ff_0p77v_125c`; and DHLx1 D setup, rise, at `ss_0p63v_m40c`. Its values at the grid points of the 4x4 index came out the same as the committed tables, and its dense values are in `reports/grid_study.csv`. A dense row starts at 20 ps where the check's own row starts at 56.6 ps, so a dense value can differ from the check's by one final bracket of its bisection (0.5 ps, scaled with the corner).

### The remade tables (run BN)

`rewrite --constraints` ran every setup and hold row of the 30 units on the 6x6 index, with the check's rows, in one pool. Its first pass stopped after the pool, when it wrote the second unit (a name reused in the command, mended before the second pass); the second pass took every result from the first pass's cache (no ngspice run) and wrote the 30 units. Each kept its delays, capacitance and critical charge, and its manifest names every deck. A constraint point took 10.84 runs.

Against the committed 4x4 tables, all 3,824 values at the old grid points of the tables written came out the same: the rows start as before, and the bracket's trial offsets did not move. The 16 of SDFHx1's `SE_D1_SI0_setup_rising_fall_constraint` at `ss_0p63v_m40c`, the table left out (below), came out the same in run BQ.

| corner | check points | worst error (bound) | at | median of the errors' size | outside | not found | ngspice CPU, tables and check |
|---|---|---|---|---|---|---|---|
| `tt_0p70v_25c` | 192 | +1.33 ps (2.00 ps) | DHLx1 D `setup_falling` `fall_constraint` at (226.3, 226.3), 25.08 ps read against 23.75 ps bisected | 0.28 ps | 0 | 0 | 9,592 s and 1,296 s |
| `ss_0p63v_m40c` | 192 | +1.42 ps (2.00 ps) | SDFHx1 SE `setup_rising` `rise_constraint` with D high and SI low at (56.6, 226.3), -11.87 ps against -13.29 ps | 0.46 ps | 0 | 1 | 8,918 s and 1,013 s |
| `ss_0p63v_125c` | 192 | -1.24 ps (2.00 ps) | DHLx1 D `hold_falling` `rise_constraint` at (56.6, 226.3), 37.77 ps against 39.01 ps | 0.33 ps | 0 | 0 | 8,025 s and 898 s |
| `ff_0p77v_125c` | 192 | +1.27 ps (2.88 ps) | ICGx2 ENA `hold_rising` `rise_constraint` at (56.6, 226.3), -56.23 ps against -57.50 ps | 0.23 ps | 0 | 0 | 6,933 s and 809 s |
| `tt_0p50v_25c` | 192 | +1.66 ps (2.00 ps) | SDFHx1 SE `setup_rising` `rise_constraint` with D high and SI low at (56.6, 226.3), -7.77 ps against -9.43 ps | 0.63 ps | 0 | 0 | 8,141 s and 969 s |

`signoff run signoff/ocf.toml --only reference` on the libraries merged from the remade units reports the median difference of the constraints from the kit's tables at `tt_0p70v_25c` as 13.45% (14.68% in run L), which it does not judge, and that of the delays and slews as 3.42% (25% allowed), which the remake did not touch.

The point not found was SDFHx1's SE setup of the falling edge with D high and SI low at `ss_0p63v_m40c`, at (226.3, 226.3): one trial of its bisection, at 107.596 ps, stopped with "Timestep too small" on node `n_m0_g`. It is the row that crawled at that corner in run W. Run BN left the table out, with its row in `signoff/pending`, and wrote the other 23 tables of the unit. With the cell's `abstol` at 1e-10 there instead, which run AS had found as good as 1e-11 on its trials, the whole unit made again (run BO) lost two tables: trials of SE's setup and hold of the falling edge with D high and SI low at data slew 320 ps stopped the same way on the same node. The cell therefore keeps 1e-11. The rows of every point are in `reports/between_<corner>.csv`.

### The stopped trial run again (run BQ)

Run BQ made SDFHx1's setup and hold tables at `ss_0p63v_m40c` again, with their check between grid points, under the README's rule for a trial stopped with its time step too small. One trial of the unit's 864 table points and 96 check points ran again under Gear's rule, the check's trial at 107.596 ps above, and it passed with a delay of 133.24 ps (133.18 ps under the trapezoidal rule at a `reltol` of 1e-4; both printed by `tests/test_constraints.py` run with `-s`). The check point came out at 80.16 ps against 79.76 ps read from the table, an error of -0.40 ps within its bound of 4.01 ps, and the table is written. Its other three check points and the other 92 check points of the unit came out as in run BN, and all 828 values of the 23 tables that run BN wrote came out the same. The unit's manifest is unchanged, since the first trial of every job is the same deck. With this run, all 960 check points of the five corners lie within the bound.

## Figures

| figure | value | bound | run |
|---|---|---|---|
| signoff's worst delay error against ngspice, all corners | -0.99% (-1.57 ps), DFFLQNx2 CLK to QN rising at `ss_0p63v_125c`, between grid points (before the change: -0.97%, -1.54 ps, the same item) | 5% or 2 ps | L (before: E and H) |
| signoff's worst slew error against ngspice, all corners | -1.42% (-0.75 ps), DFFHQNx1 QN falling at `ss_0p63v_125c`, between grid points (before: -1.52%, -0.80 ps, the same item) | 5% or 2 ps | L (before: E and H) |
| worst delay and slew error at `tt_0p70v_25c` | -0.60% (-0.52 ps), DFFLQNx2 rising; -1.34% (-0.50 ps), DFFLQNx2 rising; both between grid points (before: -0.60% and -1.31%) | 5% or 2 ps | L (before: E and H) |
| worst delay and slew error at `ss_0p63v_m40c` (DFFHQNx1 only) | -0.16% (-0.20 ps), falling; +0.28% (+0.27 ps), falling; both between grid points (before: -0.20% and +0.16%) | 5% or 2 ps | L (before: E and H) |
| worst delay and slew error at `ss_0p63v_125c` | -0.99% (-1.57 ps), DFFLQNx2 rising; -1.42% (-0.75 ps), DFFHQNx1 falling; both between grid points (before: -0.97% and -1.52%) | 5% or 2 ps | L (before: E and H) |
| worst delay and slew error at `ff_0p77v_125c` | -0.92% (-0.65 ps), DFFHQNx1 falling; -1.25% (-0.33 ps), DFFHQNx1 falling; both between grid points (before: -0.89% and -1.08%) | 5% or 2 ps | L (before: E and H) |
| worst delay and slew error at `tt_0p50v_25c` | -0.61% (-1.62 ps), DFFLQNx2 falling; -1.12% (-0.86 ps), DFFLQNx2 falling; both between grid points (before: -0.59% and -1.22%) | 5% or 2 ps | L (before: E and H) |
| kit median at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_plain_pct`) | 3.85% (before: 3.80%) | 25% | L (before: E and H) |
| kit median of constraints at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_constraints_pct`) | 13.45% on the 6x6 index (14.68% on the 4x4 index in run L, 15.56% in run H) | none, signoff reports it without judging it | BN (before: L and H) |
| signoff's setup and hold items, one grid point per table | 36 of 36 pass: the cell works just past each written value and is disturbed about 30% short of it (DFFLQNx2 at `ss_0p63v_m40c` is not simulated, see below) | | H and L |
| push-out check, 8 tables of the sample units at data slew 20 ps and clock slew 80 ps | every table within its bound at the written value (closest: DFFHQNx1 setup of the falling data edge, 74.44 ps against 74.56 ps; in run H DFFLQNx2 setup of the falling edge, 87.52 ps against 87.95 ps) and outside it or not captured 1 ps short | 1.1 times the delay table | L (and H) |
| planted fault, DFFLQNx2 written as a rising-edge flop | caught by signoff's logic item of DFFLQNx2 at `tt_0p70v_25c` (54 of 153 steps differ) | | H and L |
| CI wall time on 2 cores | 32 min 14 s (28 min 37 s in run L, 36 min 25 s in run H) | 60 min | BP (before: L and H) |
| peak memory of one 49-point clock-to-output deck (DFFHQNx1, every slew and load of the index) | 76 MB | | C |
| `signoff run`, whole | SIGNOFF OPEN. liberty (50 items), reference, rebuilt and faults pass, logic passes 9 of 10 items and arcs 126 of 127, and the two open items are DFFLQNx2 at `ss_0p63v_m40c` (see below). The lock check is N/A in a clone, which has no `../shared` | | H and L |

Run E's sample rebuilt both typical-corner files byte for byte equal to the committed ones (`[[rebuilt]]` passed, and `cmp` found no difference), and the spot points of all ten units passed at 1%.

The worst errors are read from `build/signoff/ocf/report.json` with `python -m ocf report --corner ...`, which takes the largest difference between a table value and signoff's ngspice value for each kind of item. At `ss_0p63v_m40c` they cover DFFHQNx1 only, because signoff's benches could not simulate DFFLQNx2 there (see below).

## DFFLQNx2 at `ss_0p63v_m40c`

signoff's benches start each run from an operating point. At `ss_0p63v_m40c` that operating point does not converge for either flop (gmin and source stepping fail and every node is NaN), while every other corner converges. With `start` in `signoff/ocf.toml` giving the power-up state, DFFHQNx1 converges and passes logic and arcs there, but DFFLQNx2 still does not, with the power-up state on its master node or on all four of its latch nodes, and with `rshunt`, `cshunt`, `gmin` or `gminsteps` tried on a copy of signoff's deck. The same deck converges with the SS card at 25 C and 125 C and with the TT card at -40 C. The project's own decks start from `uic` and need no operating point.

The items stand in `signoff/pending` as `tool:` rows, and `tests/test_standin.py` stands in for them in CI: a `uic` run of DFFLQNx2 at `ss_0p63v_m40c`, measured by ngspice `.measure`, checks that QN takes the value written on the falling edge and holds it over the rising edge, and that the committed tables agree within 5% or 2 ps at a grid point (clock slew 40 ps, 5.76 fF) and between grid points (60 ps, 8 fF). The test ran in runs E and H. Run again with `-s` in run E's clone to print its figures, its largest difference was -0.49% (cell_fall between grid points, 145.49 ps in the table against 146.21 ps), and at the grid point every value agreed within 0.01 ps.

DFFLQNx2's setup and hold at that corner are held by the tightness check of `python -m ocf stale` alone, which passed for all four tables in run H (each passes at its written value at data slew 20 ps and clock slew 80 ps and fails 1 ps short).

## Grid points

No grid point was added to the delay and slew tables. Every item of signoff's arcs check between grid points passed at every corner where signoff could simulate (worst 1.52% in run E), so the 7x7 index of the kit is kept.

The setup and hold tables gained 40 and 160 ps on both axes, from 5, 20, 80 and 320 ps to 5, 20, 40, 80, 160 and 320 ps, because the check between grid points needs them: on the 4x4 index 184 of its 960 points lay outside the bound at every corner (run BL), with 160 ps alone three points at 40 ps still did (run BM), and with both every check point of the remade tables lies within it (runs BN and BQ).

## Not measured yet

The error histograms and the groups whose least charge lies below the largest load are listed in `signoff/pending`. A master upset that the slave captures before it closes is not shown by any profile (row H6 of `doc/design_review.rst`).
