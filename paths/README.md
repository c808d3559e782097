# Timed paths

A timed path is a small netlist of written cells that OpenSTA times from the merged library of a corner and ngspice simulates from the kit's extracted cells. `gate_dffh_dhl_dffl.toml`, `gate_dffl_dll_dffh.toml` and `gate_dffl_sdfh.toml` are the paths that CI checks at every corner. CLK drives ICGx2 with ENA tied high and SE tied low, and GCLK clocks DFFHQNx1, DHLx1 and DFFLQNx2. DFFHQNx1 launches on the rising edge, its QN passes through DHLx1 while the latch is transparent in the same high phase, and DFFLQNx2 captures the latch's Q on the falling edge. `gate_dffl_dll_dffh.toml` is its falling-edge twin through the latch transparent while the clock is low: DFFLQNx2 launches on the falling edge, its QN passes through DLLx2 in the same low phase, and DFFHQNx1 captures on the rising edge. `gate_dffl_sdfh.toml` is the third: DFFLQNx2 launches on the falling edge of GCLK and SDFHx1, with SE and SI tied low, captures its QN on the next rising edge.

You run the check with `python -m ocf paths --corner tt_0p70v_25c` (or a list of corners). It reads `build/lib/ocf_<corner>.lib`, so the corner must be merged first. Every `*.toml` in this folder is a path of the check, and `--paths` names other spec files.

## What is compared

OpenSTA times the path with a propagated clock, so the clock gate's delay counts, and with the input slews given by `set_input_transition` and the wire capacitances given by `set_load`. A latch that is transparent when its data arrives lends time to the next stage, so OpenSTA's arrival at the capturing flop's D goes through the latch's D-to-Q arc, as the current does in ngspice.

ngspice runs the same netlist from a `uic` start. The first launch edge writes a known state, and each later cycle toggles the data so that every stage switches once between the launch and the capture edge. The clock and data inputs are straight ramps whose time between the library's slew thresholds is the slew given to OpenSTA, and each wire capacitance and output load is a capacitor to ground. Arrivals are measured from the clock's crossing of the input threshold to each net's crossing of the output threshold.

| figure | bound |
|---|---|
| whole-path arrival at every endpoint, both edges, OpenSTA against ngspice | 10% of the ngspice arrival |
| OpenSTA's endpoint arrival against the sum of the Liberty tables along the stages, each at the slew the stage before makes and the load on its net | 0.1% |
| each stage's own delay, OpenSTA against ngspice | 25% of the ngspice delay |

The stage arrivals, their errors and the endpoint slack are printed beside the judged figures, and written to `build/paths/<corner>/paths.txt` and `paths.csv`. A cell of the path that is missing from the corner's library, an OpenSTA warning, a report line or section that cannot be read, a stage that does not switch exactly once, or a capture that fails in ngspice fails the check.

## Path spec

| key | type | meaning |
|---|---|---|
| `name` | string | path name, also the Verilog module |
| `clock` | string | clock input port |
| `launch_edge` | `rise` or `fall` | clock edge that launches the path, capture is on the other edge half a period later |
| `half_period_ps` | number | half the clock period |
| `clock_slew_ps`, `data_slew_ps` | number | input slews, between the library's slew thresholds |
| `stages` | list | output pins along the path as `instance/pin`; each stage's input is its instance's pin on the net of the stage before, the clock port for the first |
| `[inputs]` | port = list of 0 and 1 | each data input's level at every launch edge, at least three; the first writes the starting state |
| `[outputs]` | port = fF | load on each output port |
| `[wires]` | net = fF | wire capacitance of each internal net |
| `[[instance]]` | `name`, `cell`, `pins` | one cell, its pins mapped to nets, or to `"0"` and `"1"` to tie them |
| `[[endpoint]]` | `pin`, `output` | the capturing flop's data pin, on the net of the last stage, and its output, which must switch after the capture edge |

Every cell of a path must be in the library of every corner checked.
