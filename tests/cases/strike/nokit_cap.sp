* Bare capacitor for the strike hand calculation
* The output reads X through a comparator at half the supply, steep enough to sit at a rail
* 2 uV from the threshold, so that the deck's load on QN takes no charge from the capacitor
* and the output settles as a cell's would.
.subckt nokit_CAP VSS VDD CLK D QN X
c1 X VSS 1f ic={vdd}
bread QN VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh(1e6 * (v(X,VSS) - v(VDD,VSS) / 2)))
.ends
