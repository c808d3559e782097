DHLx1 node MH struck 101 at tt_0p70v_25c
* A second simulation of the written critical charge of MH_101, by a deck of its own and none of the project's
* templates. The latch writes its state through CLK and D instead of loading a snapshot.
.include model.pm
.include cell.sp
.temp 25
.param vdd=0.7 load=46.08f
.param charge=1f tr=2p tf=20p ts=3n
.param amp={charge/(tf-tr)}

vvdd vdd 0 {vdd}

* write 0, then turn D high
* The clock's last point lies on the strike, so that a time point falls on the pulse's kink.
vclk clk 0 pwl(0 0 100p 0 110p {vdd} 1n {vdd} 1.01n 0 3n 0)
vd d 0 pwl(0 0 1.5n 0 1.51n {vdd})
x1 0 vdd clk d q hit part DHLx1_ASAP7_75t_R
cload q 0 {load}

* Messenger's double exponential out of the struck node, through a zero-volt source that reads it
bstrike hit mid i = time > ts ? amp*(exp(-(time-ts)/tf) - exp(-(time-ts)/tr)) : 0
vsense mid 0 0

.control
tran 1p 4n 0 1p

* read the state before the strike and at the end
meas tran hit_before find v(hit) at=2.999n
meas tran part_before find v(part) at=2.999n
meas tran q_before find v(q) at=2.999n
meas tran hit_end find v(hit) at=4n
meas tran part_end find v(part) at=4n
meas tran q_end find v(q) at=4n
meas tran charge_in integ i(vsense) from=3n to=4n

echo value hit_before $&hit_before
echo value part_before $&part_before
echo value q_before $&q_before
echo value hit_end $&hit_end
echo value part_end $&part_end
echo value q_end $&q_end
echo value charge_in $&charge_in
quit 0
.endc
.end
