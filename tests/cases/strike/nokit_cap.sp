* Bare capacitor for the strike hand calculation
* The output reads X through a comparator at half the supply, steep enough to sit at a rail
* 2 uV from the threshold, so that the deck's load on QN takes no charge from the capacitor
* and the output settles as a cell's would. The partner Y follows the complement of X through
* 1 ps of RC and never drives X back.
* X has no drive while the strike lasts, so it ends where the charge leaves it. Seven fall
* constants after the strike, with 0.1% of the charge still to come, a 1 kOhm switch pulls X to
* the comparator's rail, so that the run ends at a rail as a latch's would. ts and tf are the
* strike deck's parameters; numparam pastes a braced sum without brackets, hence the extra pair.
.subckt nokit_CAP VSS VDD CLK D QN X Y
c1 X VSS 1f
bread QN VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh(1e6 * (v(X,VSS) - v(VDD,VSS) / 2)))
bfollow YD VSS v = v(VDD,VSS) * (0.5 - 0.5 * tanh(1e6 * (v(X,VSS) - v(VDD,VSS) / 2)))
r1 YD Y 1k
c2 Y VSS 1f
bresolve X VSS i = (v(X,VSS) - v(QN,VSS)) / 1e3 * (0.5 + 0.5 * tanh((time - ({ts + 7 * tf})) / 1e-12))
.ends
