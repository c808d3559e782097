# Clock gate into a falling flop, through a latch open in the same phase, into a rising flop
name = "gate_dffl_dll_dffh"
clock = "CLK"
launch_edge = "fall"
half_period_ps = 1000
clock_slew_ps = 30
data_slew_ps = 30
stages = ["gate/GCLK", "launch/QN", "latch/Q"]

# level of each data input at each launch edge, the first edge writes the starting state
[inputs]
DIN = [0, 1, 0]

# load of each primary output, fF
[outputs]
OUT = 2.0

# wire capacitance of each internal net, fF
[wires]
gclk = 3.0
q1 = 1.5
q2 = 2.0

[[instance]]
name = "gate"
cell = "ICGx2_ASAP7_75t_R"
pins = { CLK = "CLK", ENA = "1", SE = "0", GCLK = "gclk" }

[[instance]]
name = "launch"
cell = "DFFLQNx2_ASAP7_75t_R"
pins = { CLK = "gclk", D = "DIN", QN = "q1" }

[[instance]]
name = "latch"
cell = "DLLx2_ASAP7_75t_R"
pins = { CLK = "gclk", D = "q1", Q = "q2" }

[[instance]]
name = "capture"
cell = "DFFHQNx1_ASAP7_75t_R"
pins = { CLK = "gclk", D = "q2", QN = "OUT" }

# the check's endpoint, and the output that shows the capture in ngspice
[[endpoint]]
pin = "capture/D"
output = "capture/QN"
