# OpenCornerFlops

OpenCornerFlops re-characterises sequential cells of the ASAP7 kit at operating corners that the kit's Liberty files do not ship. It simulates the kit's extracted transistor netlists in ngspice 45 and writes Liberty timing for each cell and corner, so that you can sign off flip-flops at a supply or temperature that the kit lacks. Every number in the written libraries comes from the project's own ngspice runs.

The project is built in parts. This release characterises six cells at the reference corner `tt_0p70v_25c` and at the four product corners, with delay and slew tables, setup and hold tables and pin capacitance, and finds the soft-error critical charge of every storage node of the six cells at the same corners. Everything that is not built yet stands in `signoff/pending`.

| cell | kind | state group | arcs | setup and hold |
|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flip-flop, rising edge | `ff`, `clocked_on : "CLK"` | CLK to QN `rising_edge` | D, `setup_rising`, `hold_rising` |
| DFFLQNx2_ASAP7_75t_R | flip-flop, falling edge | `ff`, `clocked_on : "!CLK"` | CLK to QN `falling_edge` | D, `setup_falling`, `hold_falling` |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | `latch`, `enable : "CLK"` | CLK to Q `rising_edge`, D to Q `combinational` | D, `setup_falling`, `hold_falling` |
| DLLx2_ASAP7_75t_R | latch, transparent while CLK is low | `latch`, `enable : "!CLK"` | CLK to Q `falling_edge`, D to Q `combinational` | D, `setup_rising`, `hold_rising` |
| ICGx2_ASAP7_75t_R | clock gate, `latch_posedge_precontrol` | `statetable ("CLK ENA SE", "IQ")` | CLK to GCLK `combinational_rise` and `combinational_fall` | ENA `when : "!SE"` and SE `when : "!ENA"`, `setup_rising`, `hold_rising` |
| SDFHx1_ASAP7_75t_R | scan flip-flop, rising edge | `ff`, `next_state : "(SE & SI) \| (!SE & D)"` | CLK to QN `rising_edge` | D `when : "!SE & !SI"`, SI `when : "!D & SE"`, SE `when : "!D & SI"` and `when : "D & !SI"`, `setup_rising`, `hold_rising` |

The clock arcs of the flip-flops and latches are `non_unate`, and the D-to-Q and CLK-to-GCLK arcs are `positive_unate`. GCLK carries `clock_gate_out_pin` and `state_function : "CLK & IQ"`, CLK, ENA and SE carry `clock_gate_clock_pin`, `clock_gate_enable_pin` and `clock_gate_test_pin`, and the internal pin IQ is the latch node of the statetable.

## Getting started

You need the machine's tools on your PATH (ngspice 45, OpenSTA's `sta`, Yosys, `signoff`, GNU make and Python 3.11 or later) and the kit under `$PDK_ROOT` and `$FLOW_HOME` (by default `/opt/pdk` and `/opt/orfs/flow`).

```
git clone <this repository> opencornerflops && cd opencornerflops
make venv          # the Python packages of pyproject.toml, in .venv
make help          # every target, one line each
```

To characterise a corner of your own, write a spec file with one `[[corner]]` table (see Corners below), for example `my_corner.toml`:

```
[[corner]]
name = "tt_0p60v_85c"
process = "tt"
vdd = 0.60
temp = 85
```

and run

```
make corner SPEC=my_corner.toml CELLS="DFFHQNx1_ASAP7_75t_R" WORKERS=4
```

It characterises the cells at every corner of the file into `build/corner/` (timing, capacitance, setup and hold, critical charge and window profiles), merges one library per corner, plays every written critical-charge model back with its rise claims, and finds the critical charge at the unseen fall constants. While it runs it prints the points done, the time elapsed and an estimate of the time left; at the end it prints where everything is: the per-cell libraries in `build/corner/lib/<corner>/`, the merged library `build/corner/lib/ocf_<corner>.lib`, the critical-charge rows in `build/corner/qcrit/`, the window profiles in `build/corner/window/`, the open items of those units in `build/corner/pending` and the records in `build/corner/units/` and `build/corner/reports/`. Run BK of `reports/runs.md` gives the time of this command for DFFHQNx1 at `tt_0p60v_85c`. `CELLS` takes any cells of `cells.toml` (by default DFFHQNx1 alone), and `python -m ocf <command> --help` gives every option with its default.

`make corner` writes nothing that is committed: only `make` (the product run, which also copies the units into `lib/` and `reports/` and rewrites their rows in `signoff/pending`), `python -m ocf publish` and `python -m ocf misses --write` do. The project's sign-off is `signoff run signoff/ocf.toml` on the five corners of the locked configuration, and only its last line of SIGNOFF PASS is signed off. To judge a corner of your own with signoff, write a configuration of your own beside it, for example `signoff/my_corner.toml` with the same keys as `signoff/ocf.toml` and your corner's merged library; it signs off your corner, not the project.

## Corners

You name the corners in a spec file, one `[[corner]]` table each. `corners/default.toml` holds the four product corners and `corners/reference.toml` the kit's typical corner, which is characterised only to compare the method with the kit's own tables.

| key | type | meaning |
|---|---|---|
| `name` | string | corner name, `<process>_<volts>v_<temp>c` |
| `process` | `tt`, `ff` or `ss` | selects `7nm_TT.pm`, `7nm_FF.pm` or `7nm_SS.pm` |
| `vdd` | number | supply in volts |
| `temp` | number | temperature in Celsius |
| `reference` | bool | optional, true only in `corners/reference.toml` and only for a corner that the kit ships |

| corner | process | vdd (V) | temp (C) | role |
|---|---|---|---|---|
| `tt_0p70v_25c` | tt | 0.70 | 25 | reference, the kit's typical corner |
| `ss_0p63v_m40c` | ss | 0.63 | -40 | product, cold slow |
| `ss_0p63v_125c` | ss | 0.63 | 125 | product, hot slow |
| `ff_0p77v_125c` | ff | 0.77 | 125 | product, fast hot |
| `tt_0p50v_25c` | tt | 0.50 | 25 | product, low supply |

A missing key, an unknown process, a value of the wrong type, a repeated name or a file that is not TOML stops the run with a message naming the file and the key, before anything is simulated or written.

The kit's shipped corners are read from the header (`nom_voltage`, `nom_temperature`) of every Liberty file under `$FLOW_HOME/platforms/asap7/lib`, compressed or not. The process comes from the file name (`..._TT_...`), or, for the platform's RAM models whose names carry none, from their `default_operating_conditions`. A shipped file that is missing, unreadable or lacks these attributes stops the run. A corner of the same process within 1 mV and 0.5 C of a shipped one is refused with a message naming the shipped file, unless it is marked `reference = true`, and a reference corner that the kit does not ship is refused too. For example, a spec for `ss` at 0.63 V and 100 C is refused, because the kit ships `asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib` and others at that corner.

A temperature outside -40 to 125 C is accepted, but the run prints a warning and the library carries `ocf_temperature_extrapolated : true`, a library attribute declared with `define`. Every library carries the attribute, `false` inside the range.

## Requirements

You need the tools of the `chip` machine: ngspice 45, OpenSTA (`sta`), Yosys, GNU make, Python 3.11, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), whose shipped ASAP7 libraries give the header thresholds, units and shipped corners.

`make` and `make check` create the venv `.venv` when it is missing and install the packages that `pyproject.toml` lists from PyPI. These are the packages that the code imports today, each pinned to the version that made the committed libraries: numpy, joblib, liberty-parser and pytest. The project is run from its folder (`python -m ocf`) and is not installed into the venv. The critical-charge part needs no other package, because its model is piecewise linear and its CSV is written with the standard library, and matplotlib joins with the error histograms.

You also need `signoff`, the sign-off command of the machine. It is the project's sign-off: it reads the written Liberty with OpenSTA and Yosys, re-simulates the cells in ngspice, and compares the reference corner with the kit's own tables. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | characterises every cell of `cells.toml` at every corner of the two spec files, with the critical charge of every strike in `strikes/default.toml`, rewrites the misses of those units in `signoff/pending`, copies each cell's Liberty and input manifest to `lib/<corner>/`, its critical-charge rows to `reports/qcrit_<corner>.csv`, its window profiles to `reports/window_<corner>.csv` and the rows of its setup and hold check between grid points to `reports/between_<corner>.csv` (and removes the files of a cell that missed), merges one library per corner, and finds the critical charge at the unseen fall constants (`python -m ocf unseen`) |
| `make CORNERS=ss_0p63v_m40c WORKERS=4` | the same for one corner (or a list), on four worker processes (default: every core the process may use) |
| `make corner SPEC=<file> CELLS="<cells>" WORKERS=<n>` | a corner of your own into `build/corner/`, with playback, claims and unseen points; nothing committed is written (Getting started) |
| `make help` | every target, one line each; `python -m ocf <command> --help` gives every option with its default |
| `make check` | runs every test, the CI sample from an empty cache, the merges, the misses comparison, the stale-unit check, the critical-charge CSV check, the sample's window rows against the committed ones, the push-out check, the setup and hold check between grid points of the committed clock gate and DHLx1 at `tt_0p70v_25c`, the Yosys mapping, the timed paths, playback and claim tests, the direct strikes of the window check, and `signoff run signoff/ocf.toml` with its planted faults, then prints where each unit came from and `signoff/pending`, whatever failed |
| `make report` | the worst delay and slew errors, overall and per corner, and the kit median from the last `signoff run` |
| `make mapping` | Yosys maps two counters and two latch registers onto each merged library (`python -m ocf mapping --corner ...`) |
| `python -m ocf --build build/sample rewrite --corner tt_0p70v_25c --cell DFFLQNx2_ASAP7_75t_R` | writes a committed unit again from its values with the current writer, without simulating, as a built unit of the build folder (the planted fault's build) |
| `python -m ocf --build build/charge rewrite --charge --corner <corners> --cell <cells>` | the same, with the critical charge found again in ngspice and written with the committed timing, the manifest over every deck of the unit and the CSV rows; `publish` then copies them |
| `python -m ocf qcrit --corner tt_0p70v_25c --cell DFFHQNx1_ASAP7_75t_R --node MH` | the critical-charge jobs of some units alone, printing the charges, with exit code 3 on a broken method rule (the planted faults' own check) |
| `python -m ocf nodemap` | the strike site of every storage node: schematic device, merged `nfin`, fingers and extracted terminal, and the other node of its latch loop |
| `python scripts/load_study.py` | the load study of the critical charge at `tt_0p70v_25c`: every strike of the six cells at 10 and 60 ps with the smallest and the largest load, and the whole index where it moves, into `reports/load_study.csv` (runs AL and BE of `reports/runs.md`) |
| `python scripts/constraint_load_study.py` | one grid point of every constraint table at `tt_0p70v_25c` with the smallest and the largest load, into `reports/constraint_load.csv` (run AT) |
| `python scripts/point_study.py [records]` | every clock-to-output and combinational deck of every unit, and the largest count of accepted time points by kind of deck over those runs and the records named (run AR) |
| `python scripts/strike_study.py --old-tree <checkout> --old-commit <commit>` | the CPU time per CI line of the strike bench against the decks of an earlier commit, and the charges of both at the same load, into `reports/strike_study.csv` (run AM) |
| `python -m ocf between --corner tt_0p70v_25c --cell ICGx2_ASAP7_75t_R` | the setup and hold check between grid points of committed units: each table bisected at its check points and compared with the table read bilinearly, into `build/reports/between.csv` (`make between` runs it for ICGx2 and DHLx1 into `build/between/`) |
| `python -m ocf --build build/rebuild rewrite --constraints --corner <corners> --cell <cells>` | the setup and hold tables of committed units characterised again, with their check between grid points, and written with the committed delays, capacitance and critical charge and a manifest over every deck; `publish` then copies them |
| `python scripts/grid_study.py <cell>/<corner>/<table> ...` | the grid study: tables bisected on a dense grid of slews, and the check's error of each candidate index (run BM) |
| `make playback`, `python -m ocf qcrit-csv` | playback and claim tests of every merged library, and the committed CSV against the committed Liberty |
| `make window-check`, `make window-plot`, `python -m ocf --build build/sample window-rebuilt --corner tt_0p70v_25c` | the direct strikes of the window profiles, their PNGs at `tt_0p70v_25c`, and the rebuilt window rows against the committed ones |
| `make memory` | peak memory and CPU time of one 49-point clock-to-output deck |
| `python -m ocf summary --corner ss_0p63v_m40c` | decks, CPU time (all of it, and that of the constraint tables), runs per constraint point and slowest points of the units of the last run |
| `python -m ocf compare --reference <folder> --corner tt_0p70v_25c --cell DFFHQNx1_ASAP7_75t_R` | the largest delay, slew and constraint difference of each unit in `lib/` from the unit of the same name in a reference folder of per-cell libraries (for example a checkout of an earlier commit's `lib/`) |
| `python scripts/deck_study.py grid --reference <folder>` | the study of the decks' time step: the clock-to-output grid of both flops at `tt_0p70v_25c` and `ss_0p63v_m40c` for each setting, against reference libraries (also `profile`, `trials`, `snapshot` and `bracket`, see `reports/runs.md`) |

While it runs, `make` prints the points done of the points planned for each cell and corner, with the time elapsed and an estimate of the time left from the points run so far, and at the end the folders it wrote and the ngspice CPU time. Every other long command prints its jobs done, the time elapsed and left and the last job done.

`make check` is the test command, and CI (`.ci/run`) checks the machine's tools and calls it. Run `signoff run signoff/ocf.toml` by itself only after `make check`, because its `[[rebuilt]]` check compares the committed libraries with the sample in `build/sample/`.

The flip-flops have no reset, and signoff's benches start from an operating point. At `ss_0p63v_m40c` that operating point converges only from a given power-up state, so `signoff/ocf.toml` sets `start` on one latch node of each flop (the state that Liberty calls 0). DFFLQNx2 still does not converge there, so its logic and arcs items at that corner stand in `signoff/pending` as `tool:` rows, and `tests/test_standin.py` checks its logic and tables at that corner with a `uic` run measured by ngspice `.measure` (5% or 2 ps at a grid point and between grid points). Its setup and hold there are held by the tightness check of `python -m ocf stale` alone.

ICGx2 at `ss_0p63v_m40c` has the same trouble (the operating point of signoff's bench does not converge), so its logic and arcs items are `tool:` rows too, with the spot points and the tightness check of `python -m ocf stale` in their place. DLLx2 at `ss_0p63v_m40c`, characterised with its own `abstol` (see the cell list below), passes signoff's liberty, logic and arcs items there (run AV of `reports/runs.md`).

The locked specification file `signoff/ocf.limits.toml` is a copy of the shared lock. `scripts/copy-lock.sh` copies it again, and `signoff run` fails its lock check when the two differ.

## How the cells are characterised

Each cell is taken from the kit's `asap7sc7p5t_28_R.sp` together with its `PM_` parasitic subcircuits. Devices are renamed with an `N` prefix and lose their `W` parameter, because the BSIM-CMG model is loaded through OSDI (`bsimcmg.osdi`) and takes `nfin`.

`cells.toml` lists the cells. A cell names its clock, its active edge (for a latch the opening edge, whose clock-to-output arc is written), its data and output pins and its drive. A flip-flop whose stored state is not its data pin gives it as `next_state`, a Liberty expression (SDFHx1: `(SE & SI) | (!SE & D)`). A cell with more than one constrained input lists them under `constrained`, each with the inputs held while it is measured. ICGx2 holds SE low while ENA is measured and ENA low while SE is measured, because SE matters only while ENA is low. SDFHx1 measures D with SE low at both levels of SI and SI with SE high at both levels of D, because the logic leaves the other scan input free but the scan mux's stacks do not, and measures SE twice, once with D low and SI high and once with D high and SI low, because SE matters only where D and SI differ. In the second pair a rising SE stores 0, so the trial expects the output edge of the stored state, not of the pin's level. A held input is tied to its rail in every deck of that pin, capacitance included (the first entry of a pin measured twice). A cell may give ngspice options for a corner under `options`; every deck of the cell at that corner sets them after its title line, and a timed path sets those of its cells. A setting that a deck makes for itself later in its text still wins: the capacitance, snapshot and strike decks keep their own `abstol` of 1e-10. A cell option for a corner that no corner spec holds stops the run. DLLx2 and SDFHx1 set `abstol=1e-11` at `ss_0p63v_m40c`, where at ngspice's default (1 pA) Newton kept failing while a node between two off devices drifted and the steps fell to 2e-17 s (run AS of `reports/runs.md`). SDFHx1 sets it at `tt_0p50v_25c` as well, where two trials of SE's setup with D high and SI low passed the limit of accepted time points at the default (run AX). An entry whose pin does not change the stored state under its held levels, an entry named twice, or a `next_state` on another kind of cell stops the run with a message naming the file and cell.

Where a cell has several entries, each entry's setup and hold groups carry a `when` condition that names every held input, so that a table claims only the side state it was measured at. With SI's groups under `when : "SE"` alone, signoff tried D high and found SI's setup 2 ps short (19.38 ps written, the cell still failing at 21.38 ps, at `tt_0p70v_25c`). SDFHx1's D therefore carries `!SE & !SI` and `!SE & SI`, its SI `!D & SE` and `D & SE`, and its two SE entries `!D & SI` and `D & !SI`; ICGx2's ENA and SE carry `!SE` and `!ENA`. An entry may name its `sdf_cond`, which is written after its `when`: SDFHx1's entries carry the names of the kit's Verilog model of the cell (`adacond1`, `adacond0`, `adacond5`, `adacond4`, `adacond3` and `adacond2`, in that order), and ICGx2's the expressions `~SE` and `~ENA`, each paired with the same condition as in the kit's own library. An `sdf_cond` on a cell with one entry, which writes no `when`, or one name for two conditions stops the run. Table labels and deck names of a pin measured twice carry the held levels, as in `SE_D1_SI0_setup_rising_rise_constraint` and `D_SE0_SI1_setup_rising_rise_constraint`.

The decks in `decks/` are templates. One deck reads the model card once and loops over its points in a `.control` block. Each point sets its parameters with `alterparam`, rebuilds the circuit from the parsed deck with `reset` (which processes the model parameters again, but does not read the file again), runs a transient from a `uic` start, writes only the measured vectors to a binary raw file and destroys the plot. A clock-to-output deck holds one slew row of seven loads, so that the decks of a corner spread over the cores.

Every ngspice run of the project has a limit on the accepted time points of each analysis. The job pool arms it before every `tran` and `run` of the deck that ngspice reads (`stop after 20000`, armed again inside a loop, because `reset` clears it), so the limit is job control like the thread count and leaves the filled deck, its cache key and the units' manifests as they are. A run that passes the limit fails with "ngspice stopped the run at its limit of 20000 accepted time points", naming its deck, and is never cached. The limit is about five times the largest count of the project's runs (4111, a constraint trial of SDFHx1 at the largest load, run AR of `reports/runs.md`). It bounds a run that has lost its way, and a slow one can stay under it: DLLx2's trials that crawled at `ss_0p63v_m40c` took 3,745 time points in 16.5 s (run AS), which a cell's own options mend (below). `python scripts/point_study.py` runs every delay deck of every unit and gives the largest count by kind of deck from the records `build/*/reports/time_points.jsonl` that every pool writes. The tests run their own decks through the same limit (`pool.run_bounded`), and a trial stopped at the limit fails its whole constraint row, which is then not cached.

| deck | per point | measured |
|---|---|---|
| `clk2q.sp` | a write of 0 (to set the state), a write of 1 and a write of 0, the last two with the index slew on the clock | delay from the clock's 50% crossing to the output's 50% crossing, and the output's 10-90% slew, for both output edges |
| `pincap.sp` | two pulses on the pin, with the other input low and then high | charge drawn over the second rising and falling edge, divided by the swing |
| `comb.sp` | the input rises and falls with the index slew while the other inputs are held: D of a latch with the clock at its transparent level, CLK of the clock gate with ENA high | delay and 10-90% slew of both output edges |
| `constraint.sp` | one setup or hold trial of a flip-flop or latch: a write of the old value, then the data edge (or, for hold, a generous early edge and a late one) placed around the measured clock edge | read by the push-out rule below |
| `gate.sp` | one setup or hold trial of the clock gate: a cycle with the old enable, then the enable edges around the measured rising clock edge, and the clock's fall a settle window after the last data edge | read by the clock-gate rule below |
| `pushout.sp` | the data edge at a written setup or hold, with no push-out code behind it | the delay to the output and the final output level by ngspice `.measure` |

A deck's numbers are written with twelve significant digits, and the clock-to-output deck runs 1 ps past its last window, because ngspice takes the stop time of `tran` from a vector with six significant digits. Without the extra picosecond, a run at a product corner, whose scaled settle window is not a round number, could end just before the measurement's stop. The settle window grows as the supply drops and doubles at the slow process. `python -m ocf summary` names, for each unit, the point with the longest clock-to-output delay and the point that used the largest part of its settle window, so you can see that the window holds at every corner.

Delay and slew tables are 7x7. The clock slew index is 5 to 320 ps, and the load index follows the drive strength (0.72 to 46.08 fF for x1 cells, 1.44 to 92.16 fF for x2 cells), with `max_capacitance` the largest load. Input edges are straight ramps whose 10-90% time is the index slew, so the library carries no driver waveform. A point whose output has not settled within 2% of the rail before the next edge is an error for that point, never a value. The pin capacitance is the larger of the two side states for each edge, and `capacitance` is the larger of the rise and fall values.

### Time step

The clock-to-output and constraint decks leave the time step to ngspice's truncation-error control, with a largest step of 20 ps. ngspice's default `chgtol` (1e-14 C) is far above the charge of a 7 nm device, so at the default the control never acts and every step is the largest one. With `chgtol` at 1e-18 C the step shortens on every edge and grows while the cell settles. `trtol` is 0.5 in the clock-to-output deck and 1 in the constraint deck, whose trials read 50% crossings only. The output's crossings are read on the cubic through the four samples around each crossing, because a straight line between sparse samples reads a fast edge's 10-90% time long. The clock's crossings are read on a straight line, because the clock is a straight ramp and ngspice places time points on its corners. The capacitance deck and the push-out check keep a fixed 1 ps step. The capacitance deck sets `abstol` to 100 pA: at ngspice's default of 1 pA, the leakage of a 7 nm device, Newton did not converge on a node of SDFHx1 that only leakage holds at 0.5 V, steps fell to 0.01 ps and one run took 30 minutes. At 100 pA, still 1e-5 of the pin's current on an edge, the same run takes 13 s, and the capacitances of SDFHx1 at `tt_0p50v_25c` moved by at most 0.15% (run X in `reports/runs.md`).

Against the tables made at a fixed 1 ps step (and 2 ps for the constraints, commit 359b826), every delay of both flops at all five corners moved by at most 0.08%, every slew by at most 0.34% and every setup and hold by at most 0.43 ps, one final bracket of its bisection (run J in `reports/runs.md`). Over the ten units, a clock-to-output point took about ten times less CPU time and a constraint trial about three times less, but a trial at the typical and fast corners hardly less, because what remains of it is ngspice's start-up and the edges that the step control must resolve. `reports/runs.md` records the study of each setting and of the phases of a run (run K).

### Setup and hold

Setup and hold of the data pin are found by bisection on the signed offset between the data edge and the clock edge, both at their 50% crossings. Setup is the time by which the data edge leads the clock edge, and hold the time by which the late data edge follows it, so both may be negative. A trial passes when three things hold:

- the output ends within 10% of VDD of the captured level,
- its clock-to-output delay, taken to the output's last 50% crossing toward the captured level, is at most 10% over the delay of the same deck with generous setup and hold (the reference, run at the same slews and load),
- for hold, once it has first crossed 50% the output never moves back toward the late data by more than 10% of VDD.

A latch's setup and hold refer to its closing edge. Its trial starts with the latch open, closes and reopens it once to write the old value, and then closes it at the measured edge. The delay of the push-out rule is the D-to-Q delay, from the data edge (the early one for hold) to the output's last 50% crossing, against the same delay with generous setup.

The clock gate's trials follow their own rule, because its final value alone cannot show a runt or shortened GCLK pulse. A trial whose enable is captured low fails when GCLK leaves 0 V by more than 10% of VDD at any time after the cycle that writes the old enable. A trial whose enable is captured high fails when GCLK's rise, or its fall after CLK falls, is more than 10% later or earlier than the same edge of the trial with generous setup and hold (each edge against its own delay), or when GCLK falls back from its high level, capped at VDD, by more than 10% of VDD between its rise and the start of CLK's fall. A rising enable captured high is a setup trial of `rise_constraint`, and a rising enable that must be kept out is a hold trial of `rise_constraint`.

This push-out rule keeps a written setup away from the edge of capture failure, where the flop resolves slowly and its clock-to-output exceeds the table by any amount. Setup is found with the hold generous (the data never returns). Hold is found with the setup generous: the early edge ends a settle window before the clock ramp starts, and also a settle window before the late ramp starts, so that a very negative hold still sees the captured level.

`signoff run` judges the written setup and hold at one grid point of each table: the cell must work just past the written value (signoff tries it 2 to 5 ps on the safe side) and be disturbed about 30% short of it. Every such item passed at every corner where signoff can simulate (36 items in runs H and L of `reports/runs.md`), so `signoff/ocf.toml` needs no `[models] differs`, and the project's tightness check still runs the two trials at the written value and 1 ps short of it. signoff compares constraints with the kit's tables only roughly and reports their median difference at `tt_0p70v_25c` (`kit_median_error_tt_0p70v_25c_constraints_pct`, 13.4% in run BN) without judging it, because the kit's definition of setup and hold is not known.

The tables are 6x6, `index_1` the data slew (`constrained_pin_transition`) and `index_2` the clock slew (`related_pin_transition`), both 5, 20, 40, 80, 160 and 320 ps. Constraint trials drive the smallest load of the cell's delay index, and Liberty's constraint tables have no load axis, so the written values hold for that load: the criterion's reference delay grows with the load, and a setup or hold found at the largest load can differ by several picoseconds (`reports/constraint_load.csv`, run AT of `reports/runs.md`). `rise_constraint` belongs to the rising data edge. A setup trial of the rising edge captures 1 from a stored 0, and a hold trial of the rising edge captures 0 from a stored 1 while the late rising edge must not get through. One job runs a row of six data slews at one clock slew. Its first bracket starts at 0 ps, each later one at the result of the point before, and the bracket grows in steps of 10 ps (scaled with the settle window of the corner) in either direction, at most 12 steps, then halves at most 10 times to 0.5 ps. The written value is the passing end. After the bisection, one trial a step above the passing end must pass and one a step below the failing end must fail, otherwise the point is reported as non-monotonic. A trial that ngspice stops with its time step too small, and with no other failure, runs once more with Gear's integration (`.options method=gear`) in place of the trapezoidal rule. The rule holds for every trial of the table's rows, of the check between grid points and of the tightness check, the first trial of each job included. `tests/test_constraints.py` runs one such trial of SDFHx1 at `ss_0p63v_m40c` again and compares its delay with that of the trapezoidal rule at a tenth of ngspice's default `reltol` (within 0.5 ps; run BQ of `reports/runs.md` gives the figures). A bracket that does not close, a bisection that does not reach 0.5 ps, a non-monotonic point or a trial that ngspice cannot run leaves its table out of the library with a row in `signoff/pending` that names both ends or the error, and the rest of the row goes on. Written values are rounded up to 0.1 fs, so that a written value never lies below the passing end. So does a grid point where setup plus hold of the same data edge is negative, which leaves out both tables of that edge.

An STA tool reads a constraint table bilinearly between its grid points, so every unit also bisects each of its setup and hold tables between them, with the same row job and rule as the table's own rows, and compares the table read bilinearly with the bisection (`ocf/between.py`). On each axis the check takes the geometric middle of the index's middle interval and of its last interval, 56.6 and 226.3 ps, so that one of its four points lies in the last interval of both axes. The bound is that of the delay tables between grid points, 5% of the bisection or 2 ps, whichever is larger. A table with a point outside it, a point not found or fewer than its four points is left out of the library with a row in `signoff/pending` that names the worst point with both values and the error, or the point not found, and the rows of every point go to `reports/between_<corner>.csv`. `python -m ocf between` runs the same check on committed libraries (by default `lib/`) whose tables share one index for both slews, at that index's check points, into `reports/between.csv` of its build folder, and fails on a unit with no setup or hold table. The index holds 40 and 160 ps because the check needs both: without them the points between 80 and 320 ps lie outside the bound at every corner, and with 160 ps alone points at 40 ps lie outside it at `tt_0p50v_25c` (runs BL and BM of `reports/runs.md`, the second by `python scripts/grid_study.py`, which bisects tables on a dense grid of slews).

The job pool runs the decks with joblib, one ngspice thread per run and one run folder per worker. Results are cached under `build/cache/` by the SHA-256 of the filled deck, the contents of the model card, the cell netlist and `bsimcmg.osdi`, the ngspice version and the measuring modules, so a changed measurement reruns its decks.

## Critical charge

The critical charge of a storage node is the smallest collected charge of a particle strike that flips the cell's stored state. It is found by striking the kit's extracted netlist in ngspice with Messenger's double-exponential current, I(t) = I0 (exp(-t/tau_fall) - exp(-t/tau_rise)) after the strike time, as in Impact of Radiation on CMOS Sequential Circuits (sections 3.1.1 and 3.1.2). The collected charge is I0 (tau_fall - tau_rise). This release finds it for every storage node of the six cells, in both polarities, at five fall constants and all five corners, and for the scan flop in each mode of its scan mux.

### Strike spec

`strikes/default.toml` lists the strikes, one `[[strike]]` table each, with the pulse constants in `[defaults]`. A strike table may give its own `tau_rise_ps`, `tau_fall_ps` and `peak_ua`.

| key | meaning |
|---|---|
| `cell` | a cell of `cells.toml` |
| `node` | a storage node of the cell, named as in the kit's schematic netlist (`asap7sc7p5t_28_R.cdl`) and listed under `storage` in `cells.toml` |
| `polarity` | `101` pulls a node that holds 1 toward 0, at the drain of the widest NMOS on the node; `010` pushes a node that holds 0 toward 1, at the drain of the widest PMOS |
| `tau_rise_ps` | rise constant, 2 ps |
| `tau_fall_ps` | fall constants of the grid, 10, 20, 30, 40 and 60 ps, rising |
| `unseen_tau_fall_ps` | fall constants between grid points where the written model is checked, 15, 25 and 50 ps (`[defaults]` only); one must lie in the last interval |
| `peak_ua` | the amplitude I0 of the first strike of a search, 40 uA |
| `held` | inputs tied to their rails while the cell holds its state, as `{SE = 1}`; every other input follows the data input. A cell with more than one input must give it; a cell with one has nothing to hold |

An unknown cell or node, a polarity other than `101` or `010`, a zero or negative constant, fall constants that do not rise or do not exceed the rise constant, an unseen fall constant on or outside the grid, a repeated strike, an unknown key or a file that is not TOML stops the run with a message naming the file and the key. So does a `held` that names a pin other than a constrained input, that leaves inputs which do not store the value they carry, or under which the state follows more than one of the inputs left free (so that the state would be written through one scan input and held through the other), and a strike of a cell with more than one input that gives no `held`. A node that holds the same level in both stored states, so that no state gives it the polarity's level, stops the run when its strike job starts, with a message naming the file and the strike table.

`strikes/default.toml` lists both polarities of every storage node of every cell. The latches and the clock gate are struck as the flops are, with the data input (ENA for the clock gate, whose strikes hold SE low) at the complement of the stored value. SDFHx1 is struck twice: with SE low, where D and SI both turn to the complement of the stored value, and with SE high, where they do the same and the scan path holds the state.

### Strike sites

The storage nodes have names only in the schematic netlist. `python -m ocf nodemap` matches the schematic's devices with the extracted ones: each `PM_` resistor network is collapsed into one net, parallel fingers on the same nets are merged by summing `nfin`, and the device graphs are matched from the cell's ports inward. A storage node that matches no net, or more than one, stops the run. The strike goes to the drain of the widest device of the polarity's type on the node's net (ties go to the lower schematic device name), and its extracted terminal is added to the cell's port list in a netlist of its own. `make` prints the sites, and run AX of `reports/runs.md` gives them for the latches, the clock gate and the scan flop. For DFFHQNx1 they are:

| node | 101 (NMOS) | 010 (PMOS) |
|---|---|---|
| MH | MM4, nfin 3, at N_M3_d | MM1, nfin 3, at N_M15_d |
| MS | MM6, nfin 1, at N_M6_d | MM7, nfin 1, at N_M18_d |
| SH | MM12, nfin 1, at N_M7_d | MM13, nfin 1, at N_M19_d |
| SS | MM14, nfin 1, at N_M10_d | MM15, nfin 1, at N_M22_d |

### The strike bench

Every strike starts from a snapshot of its held state: the cell, corner, output load, stored value, clock level, data level and the inputs held at their rails. `decks/snapshot.sp` writes the stored value from a `uic` start, with the clock opening the node's latch and closing it again where the latch holds at the idle level, and then turns the data input to the complement of the stored value (a window profile's snapshot keeps it at the stored value, below). The clock stays at the level that makes the node's latch opaque: a master node and the clock gate's latch hold after the active edge, a slave node and a latch cell before it. The output drives the largest load of the cell's delay index (46.08 fF for x1 cells, 92.16 fF for x2 cells). The run is sized by the settle window of the clock-to-output deck at that load, which holds the output's delay and transition there, and it ends two settle windows after the data input turns over. The voltage of every node of the cell at the end is the snapshot. It is taken once per held state and serves every node, fall constant, playback, claim and spot strike of that state, so a flip-flop has four snapshots per corner and the scan flop eight.

A snapshot is checked for each strike that uses it. The struck node, the other node of its latch loop (its partner, which `python -m ocf nodemap` prints beside the site) and the output must each lie within 10% of VDD of their rails, and each must move by less than 1% of VDD over the snapshot's last settle window. Otherwise the run stops with a message naming the cell, corner, node and polarity.

`decks/strike.sp` runs one strike. It writes the snapshot's voltages into the deck as `.ic` lines, so that they are part of the deck's text, its cache key and the unit's input manifest. The deck runs without `uic`, and ngspice's operating point holds every node at its snapshot value, which also sets the BSIM-CMG devices' own internal nodes (a `uic` start left those at 0 V and moved the struck node by 0.12 V in its first 5 ps, run AI of `reports/runs.md`). The clock and data inputs are held at their levels (a window profile's clock turns at its edge, below). The pulse starts 10 ps after the start, and the run ends five fall constants and one recovery window after the strike, the settle window at the cell's smallest load. The pulse is a behavioural current source in series with a zero-volt source, so that its current is saved. ngspice's truncation control picks the steps as in the clock-to-output decks (`chgtol` 1e-18, `trtol` 0.5, largest step 20 ps). It does not see the source's own current, so a breakpoint source puts a time point on the strike and breaks the steps over the next five fall constants into pieces of a fifth of a fall constant or less. `abstol` is 1e-10 A, because at ngspice's default (1 pA, the leakage of a 7 nm device) a strike on DFFLQNx2 at `ss_0p63v_m40c` ran on with steps of 1e-15 s where nothing switched.

Every strike is judged by one rule, in the grid, the timestep check, playback and the claim tests. It is an upset when the stored state has flipped at the end of the run, read at the struck node and at its partner. The output follows the latch through a stage whose delay grows with the load, so it is read before the strike, where it must show the stored state, and not for the verdict. A strike near the critical charge can leave the latch resolving for long, so a node or partner more than 10% of VDD from either rail at the end, or a node and partner that disagree, has not settled, and the same strike runs again with 4 and then 16 recovery windows. A strike still unsettled after that is an error of its point. The stored state of a node and polarity is the one whose snapshot holds the node at the polarity's level, and each strike is checked before it counts.

| rule | bound | on a violation |
|---|---|---|
| node, partner and output at their levels in the snapshot and before the strike | 10% of VDD | the run stops |
| node, partner and output still in the snapshot's last settle window | moving by less than 1% of VDD | the run stops |
| first excursion of the node, past 0.1% of VDD, away from the rail it holds | sign | the run stops |
| integral of the saved current (trapezoid) against the closed form I0 (tau_fall (1 - exp(-T/tau_fall)) - tau_rise (1 - exp(-T/tau_rise))) over the same window T | 1% | the run stops |
| no strike above 50 fC | exact | the run stops |

A stop ends `python -m ocf characterise`, `rewrite --charge` and `qcrit` with exit code 3 and a message naming the cell, corner, node and polarity, and nothing is written. These rules guard the method itself, while a node that is physically out of reach is a miss.

### Search, fit and misses

For each cell, corner, node and polarity one job runs the five fall constants in turn. Each search starts from `peak_ua` (the first) or from the charge found at the fall constant before, halves or doubles at most 12 times and never above 50 fC, and then bisects geometrically on I0 to 1%, at most 20 steps. The reported value is the upper end, the smallest upsetting charge. Strikes at 0.5, 2 and 4 times it must not upset, upset and upset. The strikes at 0.98 and 1.02 times are left out where the bisection's own trials already lie between them and the result on the right side, and a strike that would lie above 50 fC is left out and named in the record.

The written model is the table of charge against fall constant, read piecewise linear between grid points and never extrapolated. The job then plays it back at the unseen fall constant of the last interval (50 ps): a strike at the model value plus 5% (or 0.05 fC, whichever is larger) must upset, and one at the model value minus it must not. A node and polarity is written only when all five points are found and its playback passes. Otherwise it is left out of the library and listed in `signoff/pending` as `qcrit:<cell>/<corner>/<node>/<polarity>` (with the held levels as a last part, as in `qcrit:SDFHx1_ASAP7_75t_R/tt_0p70v_25c/MH/101/SE1`, for a strike that gives them), with the points that missed (out of reach: no upset up to 50 fC; non-monotonic; or the playback).

The time step is checked on the first strike of each cell at each corner, at the smallest fall constant: the critical charge is bisected to 0.1% with the step limits as set and again with every one of them halved (the largest step, the time step of `tran` and the spacing of the pulse's breakpoints) and `trtol` divided by four, since the trapezoidal rule's step follows its square root, from a snapshot of its own taken with the same halved limits. The check passes only when the move plus 0.2% is below 2% and the halved strike takes more time points than the other, over the whole run and over the pulse's five fall constants, since under step control a smaller limit alone may leave the steps as they were. The unit's summary records both results and the number of accepted time points of both strikes, of their pulses and of both snapshots. A unit whose check fails writes no critical charge.

### Liberty and CSV

Each cell carries one group per node and polarity, and per set of held inputs where its strikes give them, declared in every library header:

```
ocf_critical_charge (MH_101) {
  ocf_storage_node : "MH";
  ocf_polarity : "101";
  ocf_stored_state : 0;
  ocf_tau_rise_ps : 2;
  ocf_output_load_ff : 46.08;
  ocf_tau_fall_ps : "10, 20, 30, 40, 60";
  ocf_qcrit_fc : "0.69041, 0.87616, 1.0476, 1.2191, 1.5388";
  ocf_qcrit_rises_with_tau_fall : true;
}
```

`ocf_stored_state` is the value of IQ in which the node holds the polarity's level. A group of a strike with held inputs is named after them, as `MH_101_SE1`, and carries them as `ocf_when : "SE"`, in the form of Liberty's `when`; the other groups have no `ocf_when`. `ocf_output_load_ff` is the load on the output while the charge was found, the largest of the cell's delay index. A slave node that drives the output stage loses critical charge as the load grows, and the loss levels off at large loads, so the written value holds for any load of the index (the load study in `reports/runs.md` gives the exceptions it found). `ocf_qcrit_rises_with_tau_fall : true` is written only where the bracket ends resolve the rise: the lower end at every fall constant lies above the upper end at the one before. OpenSTA and Yosys read the groups without a warning.

The same values go into `build/qcrit/<corner>/<cell>.csv` for each unit, and `python -m ocf publish` copies them into `reports/qcrit_<corner>.csv`, one row per cell, node, polarity, held inputs (the `when` column, empty where the strike gives none) and fall constant, with the stored state, the output load, the peak current, the temperature flag and the hash of the job's deck. `python -m ocf qcrit-csv` (in `make check`) holds every committed row equal to the attribute in the committed Liberty, and every committed group to its rows.

### Checks of the written model

| check | what | where |
|---|---|---|
| playback | every written group of every merged library, at 50 ps and the group's own output load: the model value plus the tolerance must upset, minus it must not | `make check` (`python -m ocf playback`), every corner |
| claims | every written claim, at the pair of neighbouring fall constants where the written charge rises least: the charge written at the smaller must upset there and must not at the larger | `make check`, with playback |
| unseen points | the critical charge at 15, 25 and 50 ps by direct bisection to 0.1%, started from the model value, against the model (5% or 0.05 fC) | `make` (`python -m ocf unseen`), reported in `reports/runs.md` |
| hand calculation | a strike on a bare 1 fF capacitor gives C VDD / 2 within 1%, at 0.7 and 0.5 V and at 10 and 60 ps, through the same deck, rule and bisection | `tests/test_strike.py` |
| second simulation | DHLx1's MH, 101, at `tt_0p70v_25c` and 20 ps, struck in a deck of its own (`tests/cases/dhlx1_mh_strike.sp`, which writes the state with its own clock and data waveforms and none of the project's templates) with the written charge plus and minus 3%: the first must upset, the second must not | `tests/test_second_strike.py`, in `make check` |

Playback is an accuracy gate. A missed playback fails `make check`, and it is never listed in `signoff/pending`. A merged library that lacks a group which the strike spec asks for, with no `qcrit:` row for it, fails playback too.

### Strike-window profile

The critical charge of the grid holds while the node's latch is opaque. Near a clock edge it can be lower, and the strike-window profile shows where: for every strike of the spec, the critical charge Qcrit(t) of a strike t ps from the cell's active clock edge, for t from -60 to +60 ps in 10 ps steps, at the grid's first fall constant (10 ps), as in Analysis of the Impact of a Single Event Transient on a D Flip-Flop (section 2). A node whose latch closes at the other edge has a second profile around that edge, labelled `inactive`: the slave nodes of the flip-flops (SH and SS) and the nodes of the two latch cells, whose active edge is their opening edge. Around the edge where its latch opens, a node struck while opaque is rewritten when the latch opens, so the end-of-run rule hides that upset, and a zero width there does not mean the node is immune. The clock gate's latch closes at the active edge.

A profile's bench starts from a snapshot of its held state before the edge, with the data input kept at the stored value (so that the state after the edge is the state before it) and the clock at its level before the edge. The clock turns with the fast ramp (6.25 ps) 80 ps after the snapshot, and the strike comes t ps after the clock's 50% point. The upset rule is the project's one rule. Three more rules hold on this bench: the node, its partner and the output are read for the stored state at the bench's lead (10 ps), before the edge; the saved clock must cross 50% once, in the edge's direction, within 0.5 ps of the edge, and the pulse's current must start within 1 ps of the strike (on every strike bench, the clock must also stay at its level where the bench holds it); and the direction rule takes out the node's own move in a run of the same bench without a strike, because the clock edge alone moved a node by about 1 mV toward the rail it holds (DFFHQNx1's MH at `tt_0p70v_25c`, run BF of `reports/runs.md`). That run must leave the state as it was. At each time the charge is bisected to 1% by the grid's search, and a strike of the spec's `peak_ua` (0.32 fC at 10 ps) is recorded as upsetting or not.

Each profile takes its reference from its own bench, at the larger of 200 ps and the settle window of the clock-to-output deck at the bench's load from the edge, where the output has finished any turn that the edge started. Where the node's latch holds after the edge (a master node, the clock gate's latch, and every `inactive` profile), the reference strike comes that far after the edge in the same run. Where it holds before the edge (a slave or a latch node at the edge where its latch opens), a strike before the edge would be rewritten when the latch opens, so the reference is struck on a bench whose clock stays at its level before the edge for the whole run, at its lead, more than two settle windows after the snapshot's last clock edge; the CSV gives its time as minus that distance. The window is where Qcrit(t) lies more than 5% below the reference, with crossings interpolated linearly between points. Its width is the sum of the intervals where that holds (start and end span them all), zero where there is none, and it is marked clipped where it reaches either end of the sweep, as is the span where the peak strike upsets. Where a crossing lies between two points whose charges differ by more than 10%, the interval is halved, at most three times.

A sweep point is searched up to eight times its profile's reference, not up to 50 fC: the window lies below the reference, and at open latches near 20 fC ngspice stopped with "timestep too small", and a strike four times a 4.7 fC result did not upset (DFFHQNx1's MS and SS at `tt_0p70v_25c`, run BF). A point with no upset up to that ceiling is out of reach and counts in the width at the largest charge struck. As in the grid, no strike goes above the ceiling, so a point above a quarter of it (twice the reference) is not struck at four times its value, and one above half of it not at twice. A point whose run fails is the point's error, never a value; the sweep goes on, and the profile is left out of the CSV and listed in `signoff/pending` as `window:<cell>/<corner>/<node>/<polarity>/<edge>` (with the held levels before the edge where the strike gives them), with the points that missed.

The profiles are jobs of their unit, so `make` and `rewrite --charge` run them, the unit's manifest holds their decks (whose text names the edge's time, direction and ramp and the reference's time) and the stale check compares them. Each unit writes `build/window/<corner>/<cell>.csv`, and `publish` copies its rows into `reports/window_<corner>.csv`, one row per point: cell, node, polarity, held inputs (`when`), swept edge (`active` or `inactive`) and its direction, stored state, output load, fall constant, time, critical charge and both bracket ends (the charge empty where out of reach, with the status), the peak strike's charge and whether it upsets, the reference and its time from the edge, the window's width, start and end and its clipped mark, the peak strike's span and its clipped mark, and the hash of the job's deck. `make window-plot` draws Qcrit(t) of every profile of each cell at `tt_0p70v_25c` into `build/window/<cell>_tt_0p70v_25c.png`, on a logarithmic axis, with each reference dashed, its 95% line dotted and the points out of reach as triangles at their bound.

`make window-check` (in `make check`) strikes, for each flip-flop at `tt_0p70v_25c` and for DFFHQNx1 at every other committed corner, the slave profile around the inactive edge with the deepest dip below its reference: at the time of its smallest Qcrit(t), the written value plus 5% or 0.05 fC (whichever is larger) must upset and minus it must not, and so at the reference. At a smallest value near 0.5 fC the 0.05 fC floor is 10% of it, twice the window's margin. The CI sample rebuilds DFFHQNx1's profiles at `tt_0p70v_25c`, and `python -m ocf window-rebuilt` (in `make sample-merge`) holds every rebuilt row equal to the committed one but for the `run` column, whose cache key covers the measuring code too.

The end-of-run rule reads the struck node and its partner, so a master node struck while its latch is opaque and the slave transparent, just before the slave closes, can leave the master restored by its reopened input and the slave holding the wrong value; the profiles do not show that upset (row H6 of `doc/design_review.rst`).

## Yosys mapping

`python -m ocf mapping` checks that Yosys can build designs from each merged library `build/lib/ocf_<corner>.lib`. It maps four small designs in `designs/`: a 4-bit counter on the rising edge, one on the falling edge, and two 4-bit registers of latches, one transparent while the clock is high and one while it is low. The script `designs/map.ys` maps the flip-flops and latches with `dfflibmap -liberty` onto the written library. It maps the logic with `abc` onto the kit's SIMPLE and INVBUF RVT libraries of the corner's process, because SIMPLE alone has no inverter. It then runs `check -assert` and writes the netlist as JSON.

A design passes only when all of the following hold:

- the netlist holds each expected written cell in its expected count: 4 DFFHQNx1 for the rising counter, 4 DFFLQNx2 for the falling counter, 4 DHLx1 and 4 DLLx2 for the two latch registers;
- it holds no `$` cell, so no flip-flop or latch is left unmapped;
- every other cell comes from one of the libraries;
- the clock pin of each expected cell is wired straight to the design's clock port.

Any of the following fails the check with a message naming the corner and the design: a missing library or design, a Yosys error, or a netlist that cannot be read.

One case is a listed miss rather than a failure: a design all of whose expected cells are absent from the library while `signoff/pending` holds the `ocf:liberty:<cell>/<corner>/present` row of each. A design is judged whole otherwise, so the row of an absent cell never excuses a fault of another cell. The check runs at every corner in `make check` and takes about 9 s for all five.

## Timed paths

`python -m ocf paths` checks that whole paths through the written cells time in OpenSTA as they run in ngspice. `paths/README.md` describes the path spec and what is compared. The checked path is `paths/gate_dffh_dhl_dffl.toml`: CLK drives ICGx2 with ENA tied high and SE tied low, and GCLK clocks three cells. DFFHQNx1 launches on the rising edge, its QN passes through DHLx1 while that latch is transparent in the same high phase, and DFFLQNx2 captures on the falling edge. The nets carry explicit wire capacitances. A second path, `paths/gate_dffl_sdfh.toml`, launches from DFFLQNx2 on the falling edge of GCLK into D of SDFHx1 with SE and SI tied low, captured on the next rising edge, so the scan flop's `when : "!SE"` setup check and DFFLQNx2's clock arc are timed too.

OpenSTA (`report_checks` and `report_path` in `paths/sta.tcl`) gives the arrival at each stage and the slack of the endpoint check, from the merged library of the corner. The same netlist of the kit's extracted cells runs in ngspice (`decks/path.sp`). Its inputs are straight ramps of the slews given to OpenSTA, and it uses the step control of the clock-to-output decks.

The check makes two comparisons:

- **Accuracy gate:** the whole-path arrival at every endpoint, both edges, must agree within 10% (the specification's bound). This is a gate that fails CI when it is missed, and it is never listed as pending.
- **Hand sum:** OpenSTA's arrival must equal, within 0.1%, the sum of the Liberty table values of each stage, each looked up at the slew the stage before makes and the load on its net. This checks how OpenSTA and the check read the tables: a stage read at twice its value or from the other edge's table (2.6% apart at `tt_0p70v_25c`) fails it. It reads the same library as OpenSTA, so it cannot see a wrong table; signoff's arcs check judges the tables against ngspice.
- **Stage delay:** each stage's own delay in OpenSTA must lie within 25% of its delay in ngspice. This is the project's own bound, loose beside the tables' 5% and tight enough that a stage table at half or twice the cell's delay fails, however small the stage's share of the path. Without it, a halved ICGx2 `cell_rise` passed the whole-path gate at `tt_0p50v_25c` (-9.99%).

The stage errors and slacks are reported beside these figures.

The architecture names DLLx2 for the latch. The check uses DHLx1 instead, because DLLx2 is not yet in the library at `ss_0p63v_m40c`, and because only a latch that is open while the clock is high passes the data of a rising launch in the same phase. The falling-edge twin through DLLx2 waits in `tests/cases/paths/`.

## Outputs

| file | content |
|---|---|
| `build/lib/<corner>/<cell>.lib` | one cell at one corner, a complete library named `ocf_<corner>_<cell>` with its header |
| `build/lib/<corner>/<cell>.inputs.json` | the input manifest of the same unit |
| `lib/<corner>/<cell>.lib`, `lib/<corner>/<cell>.inputs.json` | the committed copies of both |
| `build/lib/ocf_<corner>.lib` | the merged library `ocf_<corner>` of a corner, read by `signoff` |
| `build/units/<corner>/<cell>.json` | decks run, CPU time and misses of one unit |
| `build/qcrit/<corner>/<cell>.csv`, `reports/qcrit_<corner>.csv` | the critical charge of one unit, and the committed rows of every unit of a corner |
| `build/between/<corner>/<cell>.csv`, `reports/between_<corner>.csv` | the setup and hold check between grid points of one unit, and the committed rows of every unit of a corner |
| `build/reports/playback.json`, `build/reports/unseen.json` | the verdict of each playback and claim job, and each unseen point with its error |
| `signoff/pending` | every open item, a row each |
| `reports/runs.md` | the runs that made the committed files and the measured figures |

Each per-cell library has its own name, so that you can read several per-cell files of one corner into one OpenSTA session. The merged library keeps the corner's name. The header of each library copies the units, thresholds and `slew_derate_from_library` of the kit's shipped SEQ RVT library of the same process. Voltage, temperature, `nom_*`, `operating_conditions` and `voltage_map` come from the corner.

Read a timing group as the kit's are read. `index_1` is the clock slew in ps and `index_2` the output load in fF. `cell_rise` and `rise_transition` belong to the rising output, which for the QN output is a write of 0. The data pin carries one `setup_rising` and one `hold_rising` group (`setup_falling` and `hold_falling` for DFFLQNx2), each with `rise_constraint` and `fall_constraint`. A pin of a cell with several constrained entries carries one such pair of groups per entry, each with its `when` condition, and `rise_constraint` still belongs to the pin's rising edge, whatever state it stores.

## The CI sample

CI cannot afford the whole library. It rebuilds DFFHQNx1 at `tt_0p70v_25c`, with its timing, capacitance, constraints and their check between grid points, critical charge and its timestep check, and its window profiles, from an empty cache in `build/sample/`, and `make between` bisects the committed setup and hold tables of ICGx2 and DHLx1 at that corner between grid points, as every unit's own check does (48 points). DFFLQNx2 was in the sample too until CI on 2 cores passed 45 minutes (44 min 20 s in run V of `reports/runs.md`, before the scan flop and the new checks), and the architecture takes it out first; its committed units are now held by their manifests, text, spot points and tightness like every other unit outside the sample, and by the push-out check at `tt_0p70v_25c`. The merge of that corner takes the rebuilt units from the sample only (and leaves out a unit that missed), and every other unit of the five corners enters its merged library from the committed `lib/`. `signoff run` judges all five merged libraries. `[[rebuilt]]` in `signoff/ocf.toml` holds the rebuilt files equal to the committed ones, `python -m ocf window-rebuilt` does the same for the rebuilt window rows, and `python -m ocf misses` fails when the sample's misses differ from the rows of `signoff/pending` for those units. The sample never rewrites the misses list.

The sample alone would let a stale committed unit pass, so `python -m ocf stale` checks every committed unit in two ways.

| check | what is compared | bound |
|---|---|---|
| inputs | the unit's manifest against the decks filled from the current sources: the SHA-256 of every filled deck, of the model card, the cell netlist, the shipped library whose header the unit copies and `bsimcmg.osdi`, and the ngspice version | exact, no simulation |
| text | the committed Liberty against the text that the current writer makes of the values read back from it, so that a state group, pin attribute or timing type changed by hand or left from an older writer shows | exact, no simulation |
| spot points | one point of each delay arc (input slew 40 ps, third load: clock-to-output, and D-to-Q or CLK-to-GCLK) and the capacitance runs of each input pin, run from the current decks and measuring code, against the committed Liberty | 1% |
| constraint tightness | every committed constraint table at data slew 20 ps and clock slew 80 ps: a trial at the written value and one 1 ps short of it, with one reference run per captured level | the first passes the push-out rule, the second fails it |

Any of them fails `make check` with a message naming the unit and the deck or table. A committed unit that lacks a constraint table passes only with that table's `arc:` row in `signoff/pending`. Measuring code is left out of the manifest, because it changes results only through the sample and the spot points. At the end, `make check` prints a table of every unit of the merged libraries: whether it was rebuilt or taken from `lib/`, whether its inputs are current, and whether its spot points passed, failed or were not run.

A unit whose delay arc missed is committed without the arc. Its spot runs then leave that arc out, and only while `signoff/pending` holds the arc's row. The spot bound is 1% alone. `signoff`'s `[[rebuilt]]` also admits 0.5 ps on a time, which is looser below 50 ps, so a 1.1% change of a small committed value is caught by the spot points and not by `[[rebuilt]]`.
The push-out and clock-gate rules are the project's own code, so `python -m ocf pushout` checks them with decks that do not use them. For every constraint table of the sample unit, and of the committed DFFLQNx2, latches, clock gate and scan flop at the sample corner, at data slew 20 ps and clock slew 80 ps, the check places the data edge at the written value and times the output with ngspice `.measure`.

| cell | deck | at the written value | bound |
|---|---|---|---|
| flip-flop | `pushout.sp` | the delay from the measured clock edge to the output's last 50% crossing | 1.1 times `cell_rise` or `cell_fall` of the clock arc at clock slew 80 ps and the smallest load |
| latch | `pushout.sp` | the delay from the data edge (the early one for hold) to the output's last 50% crossing | 1.1 times the D-to-Q table at data slew 20 ps and the smallest load |
| clock gate, enable captured high | `pushout_gate.sp` | GCLK's rise after CLK rises and its fall after CLK falls, and its lowest level from its first 95% crossing to the start of CLK's fall | 1.1 times the `combinational_rise` and `combinational_fall` tables, and at least 90% of VDD |
| clock gate, enable captured low | `pushout_gate.sp` | GCLK's highest level after the measured clock edge | at most 10% of VDD |

A flip-flop or latch output must also end within 10% of VDD of the captured level, and for hold it must not leave that level by more than 10% of VDD after it first came within 5% of it. One picosecond short of the written value one of these must fail. `tests/test_pushout.py` applies `tests/faults/reference_wrong_edge.patch` to a copy, which times the reference delay of the push-out rule from the write edge instead of the measured one, and the check fails on the setup that the copy finds.

`signoff/ocf.toml` plants four faults of its own. Three sit in the critical-charge part, each caught by the project's own command, which must pass on a clean copy and fail on the patched one. `tests/faults/mh_polarity_inverted.patch` injects every strike on DFFHQNx1's MH the other way round, and `make fault-qcrit` (the critical charge of the sample flop's MH) stops on the direction rule. `tests/faults/charge_term_dropped.patch` drops the fall-constant term from the closed-form charge, and the same command stops on the charge rule. `tests/faults/fc_written_as_ac.patch` writes the charges in attocoulombs, `make fault-unit` writes the sample flop's committed unit again with it, and `make fault-playback` fails. The fourth fault is in the timing writer. `tests/faults/dfflqnx2_rising_edge.patch` makes the Liberty writer give DFFLQNx2 `clocked_on : "CLK"` and `rising_edge`, `make fault-unit` writes that one committed unit again from its values with the patched writer (`python -m ocf rewrite`, no simulation, since the fault sits in the writer and DFFLQNx2 is no longer in the sample), and signoff's logic item of DFFLQNx2 at `tt_0p70v_25c` must fail.
