# OpenCornerFlops

OpenCornerFlops re-characterises sequential cells of the ASAP7 kit at operating corners that the kit's Liberty files do not ship. It simulates the kit's extracted transistor netlists in ngspice 45 and writes Liberty timing for each cell and corner, so that you can sign off flip-flops at a supply or temperature that the kit lacks. Every number in the written libraries comes from the project's own ngspice runs.

The project is built in parts. This release characterises DFFHQNx1_ASAP7_75t_R (rising-edge flip-flop) and DFFLQNx2_ASAP7_75t_R (falling-edge flip-flop) at the reference corner `tt_0p70v_25c`, with clock-to-output delay and slew tables and pin capacitance. Everything that is not built yet stands in `signoff/pending`.

## Requirements

You need the tools of the `chip` machine: ngspice 45, OpenSTA (`sta`), Yosys, GNU make, Python 3.11, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), whose shipped ASAP7 libraries give the header thresholds and units. The Python packages are numpy, scipy, pandas, joblib, liberty-parser, matplotlib and pytest, all from PyPI:

```
python3 -m venv .venv
.venv/bin/pip install -e .
```

You also need `signoff`, the sign-off command of the machine. It is the project's sign-off: it reads the written Liberty with OpenSTA and Yosys, re-simulates the cells in ngspice, and compares the reference corner with the kit's own tables. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | characterises every cell of `cells.toml` at the corners in `CORNERS` (default `tt_0p70v_25c`), rewrites the misses of those units in `signoff/pending`, copies each cell's Liberty to `lib/<corner>/` (and removes the file of a cell that missed), and merges one library per corner |
| `make check` | runs every test, the CI sample from an empty cache, the merge, the misses comparison and `signoff run signoff/ocf.toml`, then prints `signoff/pending` whatever failed |
| `make report` | the worst delay and slew errors and the kit median from the last `signoff run` |
| `make CORNERS=tt_0p70v_25c WORKERS=4` | one corner, on four worker processes (default: every core the process may use) |
| `make memory` | peak memory and CPU time of one 49-point clock-to-output deck |

`make check` is the test command, and CI (`.ci/run`) installs the venv and calls it. Run `signoff run signoff/ocf.toml` by itself only after `make check`, because its `[[rebuilt]]` check compares the committed libraries with the sample in `build/sample/`.

The locked specification file `signoff/ocf.limits.toml` is a copy of the shared lock. `scripts/copy-lock.sh` copies it again, and `signoff run` fails its lock check when the two differ.

## How the cells are characterised

Each cell is taken from the kit's `asap7sc7p5t_28_R.sp` together with its `PM_` parasitic subcircuits. Devices are renamed with an `N` prefix and lose their `W` parameter, because the BSIM-CMG model is loaded through OSDI (`bsimcmg.osdi`) and takes `nfin`.

The decks in `decks/` are templates. One deck reads the model card once and loops over its points in a `.control` block. Each point sets its parameters with `alterparam`, rebuilds the circuit from the parsed deck with `reset` (which processes the model parameters again, but does not read the file again), runs a transient from a `uic` start, writes only the measured vectors to a binary raw file and destroys the plot. A clock-to-output deck holds one slew row of seven loads, so that the decks of a corner spread over the cores.

| deck | per point | measured |
|---|---|---|
| `clk2q.sp` | a write of 0 (to set the state), a write of 1 and a write of 0, the last two with the index slew on the clock | delay from the clock's 50% crossing to the output's 50% crossing, and the output's 10-90% slew, for both output edges |
| `pincap.sp` | two pulses on the pin, with the other input low and then high | charge drawn over the second rising and falling edge, divided by the swing |

Delay and slew tables are 7x7. The clock slew index is 5 to 320 ps, and the load index follows the drive strength (0.72 to 46.08 fF for x1 cells, 1.44 to 92.16 fF for x2 cells), with `max_capacitance` the largest load. Input edges are straight ramps whose 10-90% time is the index slew, so the library carries no driver waveform. A point whose output has not settled within 2% of the rail before the next edge is an error for that point, never a value. The pin capacitance is the larger of the two side states for each edge, and `capacitance` is the larger of the rise and fall values.

The job pool runs the decks with joblib, one ngspice thread per run and one run folder per worker. Results are cached under `build/cache/` by the SHA-256 of the filled deck, the contents of the model card, the cell netlist and `bsimcmg.osdi`, the ngspice version and the measuring modules, so a changed measurement reruns its decks.

## Outputs

| file | content |
|---|---|
| `build/lib/<corner>/<cell>.lib` | one cell at one corner, a complete library with its header |
| `lib/<corner>/<cell>.lib` | the committed copy of the same file |
| `build/lib/ocf_<corner>.lib` | the merged library of a corner, read by `signoff` |
| `build/units/<corner>/<cell>.json` | decks run, CPU time and misses of one unit |
| `signoff/pending` | every open item, a row each |
| `reports/runs.md` | the runs that made the committed files and the measured figures |

The header of each library copies the units, thresholds and `slew_derate_from_library` of the kit's shipped SEQ RVT library of the same process. Voltage, temperature, `nom_*`, `operating_conditions` and `voltage_map` come from the corner.

Read a timing group as the kit's are read. `index_1` is the clock slew in ps and `index_2` the output load in fF. `cell_rise` and `rise_transition` belong to the rising output, which for the QN output is a write of 0.

## The CI sample

CI cannot afford the whole library. It rebuilds the two flip-flops at `tt_0p70v_25c` from an empty cache in `build/sample/`, merges them with the committed `lib/` (a rebuilt unit is taken from the build only, and left out if it missed), and `signoff run` judges the merged library. `[[rebuilt]]` in `signoff/ocf.toml` holds the rebuilt files equal to the committed ones, and `python -m ocf misses` fails when the sample's misses differ from the rows of `signoff/pending` for those units. The sample never rewrites the misses list.
