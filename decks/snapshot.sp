* snapshot of <<CELL>>: a write of the stored state, then the clock and data levels of the held state
* held state: <<HELD>>
.include model.pm
.include <<NETLIST>>
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
* ngspice's default abstol (1 pA) lies at the leakage of a 7 nm device, and at ss_0p63v_m40c a strike on
* DFFLQNx2's MS ran on with steps of 1e-15 s where nothing switched; 0.1 nA lets it finish
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>> abstol=1e-10

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(<<CLOCK>>)
vd d 0 pwl(<<DATA>>)
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<LARGEST>> uic
write snapshot.raw all
quit 0
.endc
.end
