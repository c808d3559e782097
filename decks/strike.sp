* strike on <<CELL>>: a write of the stored state, the clock at its opaque level, then a double-exponential pulse
* plan: <<PLAN>>
.include model.pm
.include <<NETLIST>>
.temp <<TEMP>>
.param vdd=<<VDD>> cl=<<LOAD>>
.param amp=<<AMP>> tr=<<TAU_RISE>> tf=<<TAU_FALL>> ts=<<STRIKE>>

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(<<CLOCK>>)
vd d 0 pwl(<<DATA>>)
x1 <<PORTS>> <<CELL>>
cload out 0 {cl}

* Messenger's double exponential, its current saved through a zero-volt source; the ramp of vmark
* puts a time point on the strike, where the pulse starts with a kink
bstrike <<SOURCE>> mid i = time > ts ? amp*(exp(-(time-ts)/tf) - exp(-(time-ts)/tr)) : 0
vsense mid <<SINK>> 0
vmark mark 0 pwl(0 0 {ts} 0 {ts+1e-13} 1)
.save v(out) v(hit) i(vsense)

.control
set filetype=binary
tran <<STEP>> <<STOP>> 0 <<STEP>> uic
write strike.raw v(out) v(hit) i(vsense)
quit 0
.endc
.end
