* snapshot of <<CELL>>: a write of the stored state, the clock at its holding level, the data input turned over
* held state: <<HELD>>
.include model.pm
.include <<NETLIST>>
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>>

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
