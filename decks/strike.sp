* strike on <<CELL>>: the held state loaded from its snapshot, then a double-exponential pulse
* plan: <<PLAN>>
* held state: <<HELD>>
.include model.pm
.include <<NETLIST>>
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param amp=<<AMP>> tr=<<TAU_RISE>> tf=<<TAU_FALL>> ts=<<STRIKE>>
.options chgtol=<<CHGTOL>> trtol=<<TRTOL>>

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 <<CLOCK>>
vd d 0 <<DATA>>
x1 <<PORTS>> hit part <<CELL>>
cload out 0 {cl}

* Messenger's double exponential, its current saved through a zero-volt source; the ramp of vmark
* puts a time point on the strike, where the pulse starts with a kink
bstrike <<SOURCE>> mid i = time > ts ? amp*(exp(-(time-ts)/tf) - exp(-(time-ts)/tr)) : 0
vsense mid <<SINK>> 0
vmark mark 0 pwl(0 0 {ts} 0 {ts+1e-13} 1)

* the pulse's shape on a capacitor, whose charge the truncation control follows, so that the steps resolve the
* pulse also where the cell's own nodes barely move
bshape shape 0 v = time > ts ? exp(-(time-ts)/tf) - exp(-(time-ts)/tr) : 0
cshape shape 0 1f

* every node of the snapshot; the operating point holds them there, which sets the devices' own internal nodes
<<INITIAL>>
.save v(out) v(hit) v(part) i(vsense)

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<LARGEST>>
write strike.raw v(out) v(hit) v(part) i(vsense)
quit 0
.endc
.end
